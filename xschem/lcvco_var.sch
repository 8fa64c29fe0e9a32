v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_var.sch    distributed-bias inversion-mode varactor
* ------------------------------------------------------------------
* Typed out by xschem/tank_leaves.py. Edit the script and rerun it, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_var
typed out by xschem/tank_leaves.py} -160 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} -160 -400 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -160 -360 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} -160 -320 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} -160 -280 0 0 {name=p4 lab=pbias}
C {devices/iopin.sym} -160 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -160 -200 0 0 {name=p6 lab=vss}
T {slice 0
shortest L for the lowest threshold, so the C-V step reaches 0.5 V at slow_cold} 100 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=MS0P0 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l2 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l3 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l4 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 0 {name=MS0P1 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l5 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l6 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 280 -190 0 1 {name=l7 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l8 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 420 -160 0 0 {name=MS0P2 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l9 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l10 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 440 -190 0 1 {name=l11 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 440 -160 0 1 {name=l12 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 580 -160 0 0 {name=MS0P3 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l13 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l14 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l15 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l16 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 740 -160 0 0 {name=MS0P4 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l17 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l18 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 760 -190 0 1 {name=l19 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 760 -160 0 1 {name=l20 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=MS0P5 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l21 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l22 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l23 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l24 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -160 0 0 {name=MS0N0 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -130 0 1 {name=l25 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1040 -160 0 0 {name=l26 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1080 -190 0 1 {name=l27 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1080 -160 0 1 {name=l28 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -160 0 0 {name=MS0N1 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -130 0 1 {name=l29 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l30 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1240 -190 0 1 {name=l31 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1240 -160 0 1 {name=l32 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -160 0 0 {name=MS0N2 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l33 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1360 -160 0 0 {name=l34 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1400 -190 0 1 {name=l35 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=l36 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -160 0 0 {name=MS0N3 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l37 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l38 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1560 -190 0 1 {name=l39 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1560 -160 0 1 {name=l40 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -160 0 0 {name=MS0N4 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l41 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l42 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1720 -190 0 1 {name=l43 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l44 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -160 0 0 {name=MS0N5 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -130 0 1 {name=l45 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1840 -160 0 0 {name=l46 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1880 -190 0 1 {name=l47 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1880 -160 0 1 {name=l48 sig_type=std_logic lab=vtune}
T {slices 1 and 2
Each gate feed scales inversely with its slice (6.6 and 2.2 kOhm).
A larger value slows the gate after a vtune step, a smaller one loads the tank.
Slice 1 is kept small because a gate bias above vtune accumulates it, which flattens the C-V near 0.5 V at slow_cold.} 100 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 60 0 0 {name=CC1P model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 30 0 1 {name=l49 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 100 90 0 1 {name=l50 sig_type=std_logic lab=gate1_p}
C {sky130_fd_pr/res_high_po.sym} 220 60 0 0 {name=RG1P W=0.35 L=5.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l51 sig_type=std_logic lab=gate1_p}
C {devices/lab_pin.sym} 220 90 0 1 {name=l52 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 200 60 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MS1P0 L=0.18 W=290 nf=58 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 1 {name=l54 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 340 200 0 0 {name=l55 sig_type=std_logic lab=gate1_p}
C {devices/lab_pin.sym} 380 170 0 1 {name=l56 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 380 200 0 1 {name=l57 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=CC1N model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l58 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 800 90 0 1 {name=l59 sig_type=std_logic lab=gate1_n}
C {sky130_fd_pr/res_high_po.sym} 920 60 0 0 {name=RG1N W=0.35 L=5.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l60 sig_type=std_logic lab=gate1_n}
C {devices/lab_pin.sym} 920 90 0 1 {name=l61 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 900 60 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 200 0 0 {name=MS1N0 L=0.18 W=290 nf=58 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l63 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l64 sig_type=std_logic lab=gate1_n}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l65 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l66 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 360 0 0 {name=CC2P model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 330 0 1 {name=l67 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 100 390 0 1 {name=l68 sig_type=std_logic lab=gate2_p}
C {sky130_fd_pr/res_high_po.sym} 220 360 0 0 {name=RG2P W=0.35 L=1.26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 330 0 1 {name=l69 sig_type=std_logic lab=gate2_p}
C {devices/lab_pin.sym} 220 390 0 1 {name=l70 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 200 360 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 500 0 0 {name=MS2P0 L=0.18 W=220 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 530 0 1 {name=l72 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 340 500 0 0 {name=l73 sig_type=std_logic lab=gate2_p}
C {devices/lab_pin.sym} 380 470 0 1 {name=l74 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 380 500 0 1 {name=l75 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MS2P1 L=0.18 W=220 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 530 0 1 {name=l76 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 500 500 0 0 {name=l77 sig_type=std_logic lab=gate2_p}
C {devices/lab_pin.sym} 540 470 0 1 {name=l78 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 540 500 0 1 {name=l79 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 680 500 0 0 {name=MS2P2 L=0.18 W=220 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 530 0 1 {name=l80 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 660 500 0 0 {name=l81 sig_type=std_logic lab=gate2_p}
C {devices/lab_pin.sym} 700 470 0 1 {name=l82 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 700 500 0 1 {name=l83 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 360 0 0 {name=CC2N model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 330 0 1 {name=l84 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 800 390 0 1 {name=l85 sig_type=std_logic lab=gate2_n}
C {sky130_fd_pr/res_high_po.sym} 920 360 0 0 {name=RG2N W=0.35 L=1.26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 330 0 1 {name=l86 sig_type=std_logic lab=gate2_n}
C {devices/lab_pin.sym} 920 390 0 1 {name=l87 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 900 360 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 500 0 0 {name=MS2N0 L=0.18 W=220 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 530 0 1 {name=l89 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l90 sig_type=std_logic lab=gate2_n}
C {devices/lab_pin.sym} 1080 470 0 1 {name=l91 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1080 500 0 1 {name=l92 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1220 500 0 0 {name=MS2N1 L=0.18 W=220 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l93 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l94 sig_type=std_logic lab=gate2_n}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l95 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l96 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1380 500 0 0 {name=MS2N2 L=0.18 W=220 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l97 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l98 sig_type=std_logic lab=gate2_n}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l99 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1400 500 0 1 {name=l100 sig_type=std_logic lab=vtune}
T {gate bias
one 50 uA mirror unit into each resistor gives 0.35 V and 0.64 V at typical} 100 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 960 0 0 {name=MB1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 990 0 1 {name=l101 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 80 960 0 0 {name=l102 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 930 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 960 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 240 1060 0 0 {name=RB1 W=0.35 L=6.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1030 0 1 {name=l105 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 240 1090 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1060 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 960 0 0 {name=MC1 L=5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 990 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 960 0 0 {name=l109 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 400 930 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 960 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=MB2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 990 0 1 {name=l112 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 580 960 0 0 {name=l113 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 930 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 960 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 740 1060 0 0 {name=RB2 W=0.35 L=12.09 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l116 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 740 1090 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1060 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 960 0 0 {name=MC2 L=5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 990 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 960 0 0 {name=l120 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 900 930 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 960 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1200 960 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l123 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1200 990 0 1 {name=l124 sig_type=std_logic lab=vss}
T {wire estimate} 1260 940 0 0 0.25 0.25 {}
C {devices/capa.sym} 1320 960 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l125 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l126 sig_type=std_logic lab=vss}
T {wire estimate} 1380 940 0 0 0.25 0.25 {}
C {devices/capa.sym} 1440 960 0 0 {name=CW3 m=1 value=10f}
C {devices/lab_pin.sym} 1440 930 0 1 {name=l127 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1440 990 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire estimate} 1500 940 0 0 0.25 0.25 {}
