v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_div4.sch    TSPC divide-by-4
* ------------------------------------------------------------------
* Typed out by xschem/chain_leaves.py. Edit the script and rerun it, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_div4
typed out by xschem/chain_leaves.py} -900 -880 0 0 0.4 0.4 {}
C {devices/ipin.sym} -900 -800 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -900 -760 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -900 -720 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -900 -680 0 0 {name=p4 lab=vss}
T {stage 1, toggles on rising clk} -450 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MPD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l1 sig_type=std_logic lab=mid1a}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l2 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MPC1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l5 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l7 sig_type=std_logic lab=mid1a}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l9 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l10 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -150 -400 0 0 {name=MPP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -370 0 1 {name=l13 sig_type=std_logic lab=pre1}
C {devices/lab_pin.sym} -170 -400 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -130 -430 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -130 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -150 -300 0 0 {name=MNH1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -330 0 1 {name=l17 sig_type=std_logic lab=pre1}
C {devices/lab_pin.sym} -170 -300 0 0 {name=l18 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} -130 -270 0 1 {name=l19 sig_type=std_logic lab=mid1b}
C {devices/lab_pin.sym} -130 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 -200 0 0 {name=MNC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -230 0 1 {name=l21 sig_type=std_logic lab=mid1b}
C {devices/lab_pin.sym} -170 -200 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -130 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -130 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MPO1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l25 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l26 sig_type=std_logic lab=pre1}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MNO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l29 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l31 sig_type=std_logic lab=mid1c}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MNE1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l33 sig_type=std_logic lab=mid1c}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l34 sig_type=std_logic lab=pre1}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {stage 2, toggles on rising half} 400 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -400 0 0 {name=MPD2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l37 sig_type=std_logic lab=mid2a}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l38 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 -300 0 0 {name=MPC2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l41 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l42 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l43 sig_type=std_logic lab=mid2a}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 -200 0 0 {name=MND2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l45 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l46 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPP2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l49 sig_type=std_logic lab=pre2}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l50 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MNH2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l53 sig_type=std_logic lab=pre2}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l54 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l55 sig_type=std_logic lab=mid2b}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MNC2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l57 sig_type=std_logic lab=mid2b}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l58 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 -400 0 0 {name=MPO2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -370 0 1 {name=l61 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 930 -400 0 0 {name=l62 sig_type=std_logic lab=pre2}
C {devices/lab_pin.sym} 970 -430 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 -300 0 0 {name=MNO2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -330 0 1 {name=l65 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l66 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 970 -270 0 1 {name=l67 sig_type=std_logic lab=mid2c}
C {devices/lab_pin.sym} 970 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 -200 0 0 {name=MNE2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -230 0 1 {name=l69 sig_type=std_logic lab=mid2c}
C {devices/lab_pin.sym} 930 -200 0 0 {name=l70 sig_type=std_logic lab=pre2}
C {devices/lab_pin.sym} 970 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {Each stage feeds its own output back as data, so any power-up state divides.} -400 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MPOUT L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l74 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MNOUT L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l78 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1450 -150 0 0 {name=CWO m=1 value=10f}
C {devices/lab_pin.sym} 1450 -180 0 1 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1450 -120 0 1 {name=l82 sig_type=std_logic lab=vss}
T {wire estimate} 1510 -170 0 0 0.25 0.25 {}
