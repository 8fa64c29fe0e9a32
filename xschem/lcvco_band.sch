v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_band.sch    four-bit switched MIM capacitor array
* ------------------------------------------------------------------
* Typed out by xschem/tank_leaves.py. Edit the script and rerun it, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_band
typed out by xschem/tank_leaves.py} -160 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} -160 -400 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -160 -360 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} -160 -320 0 0 {name=p3 lab=band0}
C {devices/ipin.sym} -160 -280 0 0 {name=p4 lab=band1}
C {devices/ipin.sym} -160 -240 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} -160 -200 0 0 {name=p6 lab=band3}
C {devices/iopin.sym} -160 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -160 -120 0 0 {name=p8 lab=vss}
T {vmid
Off switch gates sit at vmid, not 0 V, because the off plates ride at VDD plus the tank peak.} 100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 -260 0 0 {name=RM1 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -290 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l2 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -160 0 0 {name=RM2 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -190 0 1 {name=l4 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -200 0 0 {name=MCM L=5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l8 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
T {bit drivers
The plate driver scales with the bit's units, because it feeds two
pull resistors a unit and also drives the gate inverter. A weak one sat near
its threshold and held a cleared bit's switches on for over 100 ns.} 500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MDP0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l11 sig_type=std_logic lab=plate0}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l12 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MDN0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l15 sig_type=std_logic lab=plate0}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l16 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MGP0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l19 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l20 sig_type=std_logic lab=plate0}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=MGN0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l23 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l24 sig_type=std_logic lab=plate0}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l25 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 -300 0 0 {name=MDP1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l27 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l28 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 -200 0 0 {name=MDN1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l31 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l32 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 840 -170 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=MGP1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l35 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l36 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=MGN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l39 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l40 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l41 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 0 {name=MDP2 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l43 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l44 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=MDN2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -230 0 1 {name=l47 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l48 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1160 -170 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MGP2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l51 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l52 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -200 0 0 {name=MGN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l55 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l56 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l57 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -300 0 0 {name=MDP3 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -270 0 1 {name=l59 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l60 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -200 0 0 {name=MDN3 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l63 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l64 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1480 -170 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MGP3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l67 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l68 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MGN3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l71 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l72 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l73 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l74 sig_type=std_logic lab=vss}
T {units
0.29 pF differential each when on
Switch W trades on-state Q against the off residue.
The 30 kOhm plate pulls load the tank when off, and a cleared bit settles in about 50 ns.} 100 -40 0 0 0.3 0.3 {}
T {bit 0} 100 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 140 0 0 {name=CU0P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 110 0 1 {name=l75 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 100 170 0 1 {name=l76 sig_type=std_logic lab=bot0_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 140 0 0 {name=CU0N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 110 0 1 {name=l77 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 200 170 0 1 {name=l78 sig_type=std_logic lab=bot0_n}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MSW0 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l79 sig_type=std_logic lab=bot0_p}
C {devices/lab_pin.sym} 280 260 0 0 {name=l80 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 320 290 0 1 {name=l81 sig_type=std_logic lab=bot0_n}
C {devices/lab_pin.sym} 320 260 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 200 0 0 {name=RP0P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 170 0 1 {name=l83 sig_type=std_logic lab=bot0_p}
C {devices/lab_pin.sym} 440 230 0 1 {name=l84 sig_type=std_logic lab=plate0}
C {devices/lab_pin.sym} 420 200 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 340 0 0 {name=RP0N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 310 0 1 {name=l86 sig_type=std_logic lab=bot0_n}
C {devices/lab_pin.sym} 440 370 0 1 {name=l87 sig_type=std_logic lab=plate0}
C {devices/lab_pin.sym} 420 340 0 0 {name=l88 sig_type=std_logic lab=vss}
T {bit 1} 560 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 140 0 0 {name=CU1P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 110 0 1 {name=l89 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 560 170 0 1 {name=l90 sig_type=std_logic lab=bot1_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 140 0 0 {name=CU1N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 110 0 1 {name=l91 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 660 170 0 1 {name=l92 sig_type=std_logic lab=bot1_n}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=MSW1 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 230 0 1 {name=l93 sig_type=std_logic lab=bot1_p}
C {devices/lab_pin.sym} 740 260 0 0 {name=l94 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 780 290 0 1 {name=l95 sig_type=std_logic lab=bot1_n}
C {devices/lab_pin.sym} 780 260 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RP1P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 1 {name=l97 sig_type=std_logic lab=bot1_p}
C {devices/lab_pin.sym} 900 230 0 1 {name=l98 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 340 0 0 {name=RP1N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 310 0 1 {name=l100 sig_type=std_logic lab=bot1_n}
C {devices/lab_pin.sym} 900 370 0 1 {name=l101 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 880 340 0 0 {name=l102 sig_type=std_logic lab=vss}
T {bit 1} 1020 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 140 0 0 {name=CU2P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l103 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l104 sig_type=std_logic lab=bot2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 140 0 0 {name=CU2N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l105 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l106 sig_type=std_logic lab=bot2_n}
C {sky130_fd_pr/nfet_01v8.sym} 1220 260 0 0 {name=MSW2 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l107 sig_type=std_logic lab=bot2_p}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l108 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1240 290 0 1 {name=l109 sig_type=std_logic lab=bot2_n}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 200 0 0 {name=RP2P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l111 sig_type=std_logic lab=bot2_p}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l112 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 340 0 0 {name=RP2N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 310 0 1 {name=l114 sig_type=std_logic lab=bot2_n}
C {devices/lab_pin.sym} 1360 370 0 1 {name=l115 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 1340 340 0 0 {name=l116 sig_type=std_logic lab=vss}
T {bit 2} 1480 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 140 0 0 {name=CU3P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 110 0 1 {name=l117 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l118 sig_type=std_logic lab=bot3_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 140 0 0 {name=CU3N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l119 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l120 sig_type=std_logic lab=bot3_n}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MSW3 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l121 sig_type=std_logic lab=bot3_p}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l122 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l123 sig_type=std_logic lab=bot3_n}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 200 0 0 {name=RP3P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l125 sig_type=std_logic lab=bot3_p}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l126 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 340 0 0 {name=RP3N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l128 sig_type=std_logic lab=bot3_n}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l129 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 1800 340 0 0 {name=l130 sig_type=std_logic lab=vss}
T {bit 2} 1940 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 140 0 0 {name=CU4P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 110 0 1 {name=l131 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l132 sig_type=std_logic lab=bot4_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 140 0 0 {name=CU4N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 110 0 1 {name=l133 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l134 sig_type=std_logic lab=bot4_n}
C {sky130_fd_pr/nfet_01v8.sym} 2140 260 0 0 {name=MSW4 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 230 0 1 {name=l135 sig_type=std_logic lab=bot4_p}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l136 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 2160 290 0 1 {name=l137 sig_type=std_logic lab=bot4_n}
C {devices/lab_pin.sym} 2160 260 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 200 0 0 {name=RP4P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 170 0 1 {name=l139 sig_type=std_logic lab=bot4_p}
C {devices/lab_pin.sym} 2280 230 0 1 {name=l140 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 340 0 0 {name=RP4N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 310 0 1 {name=l142 sig_type=std_logic lab=bot4_n}
C {devices/lab_pin.sym} 2280 370 0 1 {name=l143 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 2260 340 0 0 {name=l144 sig_type=std_logic lab=vss}
T {bit 2} 2400 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 140 0 0 {name=CU5P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 110 0 1 {name=l145 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l146 sig_type=std_logic lab=bot5_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 140 0 0 {name=CU5N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 110 0 1 {name=l147 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2500 170 0 1 {name=l148 sig_type=std_logic lab=bot5_n}
C {sky130_fd_pr/nfet_01v8.sym} 2600 260 0 0 {name=MSW5 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l149 sig_type=std_logic lab=bot5_p}
C {devices/lab_pin.sym} 2580 260 0 0 {name=l150 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l151 sig_type=std_logic lab=bot5_n}
C {devices/lab_pin.sym} 2620 260 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2740 200 0 0 {name=RP5P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 170 0 1 {name=l153 sig_type=std_logic lab=bot5_p}
C {devices/lab_pin.sym} 2740 230 0 1 {name=l154 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2740 340 0 0 {name=RP5N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 310 0 1 {name=l156 sig_type=std_logic lab=bot5_n}
C {devices/lab_pin.sym} 2740 370 0 1 {name=l157 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 2720 340 0 0 {name=l158 sig_type=std_logic lab=vss}
T {bit 2} 2860 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 140 0 0 {name=CU6P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2860 110 0 1 {name=l159 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 2860 170 0 1 {name=l160 sig_type=std_logic lab=bot6_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 140 0 0 {name=CU6N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2960 110 0 1 {name=l161 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l162 sig_type=std_logic lab=bot6_n}
C {sky130_fd_pr/nfet_01v8.sym} 3060 260 0 0 {name=MSW6 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 230 0 1 {name=l163 sig_type=std_logic lab=bot6_p}
C {devices/lab_pin.sym} 3040 260 0 0 {name=l164 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 3080 290 0 1 {name=l165 sig_type=std_logic lab=bot6_n}
C {devices/lab_pin.sym} 3080 260 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 200 0 0 {name=RP6P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 170 0 1 {name=l167 sig_type=std_logic lab=bot6_p}
C {devices/lab_pin.sym} 3200 230 0 1 {name=l168 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 340 0 0 {name=RP6N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 310 0 1 {name=l170 sig_type=std_logic lab=bot6_n}
C {devices/lab_pin.sym} 3200 370 0 1 {name=l171 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 3180 340 0 0 {name=l172 sig_type=std_logic lab=vss}
T {bit 3} 3320 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 140 0 0 {name=CU7P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 110 0 1 {name=l173 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l174 sig_type=std_logic lab=bot7_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 140 0 0 {name=CU7N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3420 110 0 1 {name=l175 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l176 sig_type=std_logic lab=bot7_n}
C {sky130_fd_pr/nfet_01v8.sym} 3520 260 0 0 {name=MSW7 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 230 0 1 {name=l177 sig_type=std_logic lab=bot7_p}
C {devices/lab_pin.sym} 3500 260 0 0 {name=l178 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3540 290 0 1 {name=l179 sig_type=std_logic lab=bot7_n}
C {devices/lab_pin.sym} 3540 260 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3660 200 0 0 {name=RP7P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3660 170 0 1 {name=l181 sig_type=std_logic lab=bot7_p}
C {devices/lab_pin.sym} 3660 230 0 1 {name=l182 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 3640 200 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3660 340 0 0 {name=RP7N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3660 310 0 1 {name=l184 sig_type=std_logic lab=bot7_n}
C {devices/lab_pin.sym} 3660 370 0 1 {name=l185 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 3640 340 0 0 {name=l186 sig_type=std_logic lab=vss}
T {bit 3} 100 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=CU8P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 1 {name=l187 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 100 530 0 1 {name=l188 sig_type=std_logic lab=bot8_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CU8N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 1 {name=l189 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 200 530 0 1 {name=l190 sig_type=std_logic lab=bot8_n}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=MSW8 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 590 0 1 {name=l191 sig_type=std_logic lab=bot8_p}
C {devices/lab_pin.sym} 280 620 0 0 {name=l192 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 320 650 0 1 {name=l193 sig_type=std_logic lab=bot8_n}
C {devices/lab_pin.sym} 320 620 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 560 0 0 {name=RP8P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 530 0 1 {name=l195 sig_type=std_logic lab=bot8_p}
C {devices/lab_pin.sym} 440 590 0 1 {name=l196 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 420 560 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 700 0 0 {name=RP8N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 670 0 1 {name=l198 sig_type=std_logic lab=bot8_n}
C {devices/lab_pin.sym} 440 730 0 1 {name=l199 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 420 700 0 0 {name=l200 sig_type=std_logic lab=vss}
T {bit 3} 560 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 500 0 0 {name=CU9P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 470 0 1 {name=l201 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 560 530 0 1 {name=l202 sig_type=std_logic lab=bot9_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 500 0 0 {name=CU9N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 470 0 1 {name=l203 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 660 530 0 1 {name=l204 sig_type=std_logic lab=bot9_n}
C {sky130_fd_pr/nfet_01v8.sym} 760 620 0 0 {name=MSW9 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 590 0 1 {name=l205 sig_type=std_logic lab=bot9_p}
C {devices/lab_pin.sym} 740 620 0 0 {name=l206 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 780 650 0 1 {name=l207 sig_type=std_logic lab=bot9_n}
C {devices/lab_pin.sym} 780 620 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 560 0 0 {name=RP9P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 530 0 1 {name=l209 sig_type=std_logic lab=bot9_p}
C {devices/lab_pin.sym} 900 590 0 1 {name=l210 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 880 560 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=RP9N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 670 0 1 {name=l212 sig_type=std_logic lab=bot9_n}
C {devices/lab_pin.sym} 900 730 0 1 {name=l213 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 880 700 0 0 {name=l214 sig_type=std_logic lab=vss}
T {bit 3} 1020 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 500 0 0 {name=CU10P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l215 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l216 sig_type=std_logic lab=bot10_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 500 0 0 {name=CU10N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l217 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l218 sig_type=std_logic lab=bot10_n}
C {sky130_fd_pr/nfet_01v8.sym} 1220 620 0 0 {name=MSW10 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 590 0 1 {name=l219 sig_type=std_logic lab=bot10_p}
C {devices/lab_pin.sym} 1200 620 0 0 {name=l220 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1240 650 0 1 {name=l221 sig_type=std_logic lab=bot10_n}
C {devices/lab_pin.sym} 1240 620 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 560 0 0 {name=RP10P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 530 0 1 {name=l223 sig_type=std_logic lab=bot10_p}
C {devices/lab_pin.sym} 1360 590 0 1 {name=l224 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 1340 560 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 700 0 0 {name=RP10N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 670 0 1 {name=l226 sig_type=std_logic lab=bot10_n}
C {devices/lab_pin.sym} 1360 730 0 1 {name=l227 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l228 sig_type=std_logic lab=vss}
T {bit 3} 1480 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 500 0 0 {name=CU11P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 470 0 1 {name=l229 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1480 530 0 1 {name=l230 sig_type=std_logic lab=bot11_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 500 0 0 {name=CU11N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l231 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l232 sig_type=std_logic lab=bot11_n}
C {sky130_fd_pr/nfet_01v8.sym} 1680 620 0 0 {name=MSW11 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 590 0 1 {name=l233 sig_type=std_logic lab=bot11_p}
C {devices/lab_pin.sym} 1660 620 0 0 {name=l234 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l235 sig_type=std_logic lab=bot11_n}
C {devices/lab_pin.sym} 1700 620 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 560 0 0 {name=RP11P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l237 sig_type=std_logic lab=bot11_p}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l238 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 1800 560 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 700 0 0 {name=RP11N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l240 sig_type=std_logic lab=bot11_n}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l241 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 1800 700 0 0 {name=l242 sig_type=std_logic lab=vss}
T {bit 3} 1940 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 500 0 0 {name=CU12P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l243 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1940 530 0 1 {name=l244 sig_type=std_logic lab=bot12_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 500 0 0 {name=CU12N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 470 0 1 {name=l245 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2040 530 0 1 {name=l246 sig_type=std_logic lab=bot12_n}
C {sky130_fd_pr/nfet_01v8.sym} 2140 620 0 0 {name=MSW12 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 590 0 1 {name=l247 sig_type=std_logic lab=bot12_p}
C {devices/lab_pin.sym} 2120 620 0 0 {name=l248 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 2160 650 0 1 {name=l249 sig_type=std_logic lab=bot12_n}
C {devices/lab_pin.sym} 2160 620 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 560 0 0 {name=RP12P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 530 0 1 {name=l251 sig_type=std_logic lab=bot12_p}
C {devices/lab_pin.sym} 2280 590 0 1 {name=l252 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 2260 560 0 0 {name=l253 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 700 0 0 {name=RP12N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 670 0 1 {name=l254 sig_type=std_logic lab=bot12_n}
C {devices/lab_pin.sym} 2280 730 0 1 {name=l255 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 2260 700 0 0 {name=l256 sig_type=std_logic lab=vss}
T {bit 3} 2400 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 500 0 0 {name=CU13P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l257 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l258 sig_type=std_logic lab=bot13_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 500 0 0 {name=CU13N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 470 0 1 {name=l259 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2500 530 0 1 {name=l260 sig_type=std_logic lab=bot13_n}
C {sky130_fd_pr/nfet_01v8.sym} 2600 620 0 0 {name=MSW13 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 590 0 1 {name=l261 sig_type=std_logic lab=bot13_p}
C {devices/lab_pin.sym} 2580 620 0 0 {name=l262 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 2620 650 0 1 {name=l263 sig_type=std_logic lab=bot13_n}
C {devices/lab_pin.sym} 2620 620 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2740 560 0 0 {name=RP13P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 530 0 1 {name=l265 sig_type=std_logic lab=bot13_p}
C {devices/lab_pin.sym} 2740 590 0 1 {name=l266 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 2720 560 0 0 {name=l267 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2740 700 0 0 {name=RP13N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 670 0 1 {name=l268 sig_type=std_logic lab=bot13_n}
C {devices/lab_pin.sym} 2740 730 0 1 {name=l269 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 2720 700 0 0 {name=l270 sig_type=std_logic lab=vss}
T {bit 3} 2860 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 500 0 0 {name=CU14P model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2860 470 0 1 {name=l271 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 2860 530 0 1 {name=l272 sig_type=std_logic lab=bot14_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 500 0 0 {name=CU14N model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2960 470 0 1 {name=l273 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 2960 530 0 1 {name=l274 sig_type=std_logic lab=bot14_n}
C {sky130_fd_pr/nfet_01v8.sym} 3060 620 0 0 {name=MSW14 L=0.15 W=67 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 590 0 1 {name=l275 sig_type=std_logic lab=bot14_p}
C {devices/lab_pin.sym} 3040 620 0 0 {name=l276 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3080 650 0 1 {name=l277 sig_type=std_logic lab=bot14_n}
C {devices/lab_pin.sym} 3080 620 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 560 0 0 {name=RP14P W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 530 0 1 {name=l279 sig_type=std_logic lab=bot14_p}
C {devices/lab_pin.sym} 3200 590 0 1 {name=l280 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 3180 560 0 0 {name=l281 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 700 0 0 {name=RP14N W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 670 0 1 {name=l282 sig_type=std_logic lab=bot14_n}
C {devices/lab_pin.sym} 3200 730 0 1 {name=l283 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l284 sig_type=std_logic lab=vss}
