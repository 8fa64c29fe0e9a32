v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_div4.sch    TSPC divide-by-4
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_div4} -120 -320 0 0 0.4 0.4 {}
T {stage 1, toggles on rising clk
n 1 um, p 2 um} 0 -260 0 0 0.25 0.25 {}
T {stage 2, toggles on rising half
0.84 of stage 1, because it runs at half the rate} 550 -260 0 0 0.25 0.25 {}
T {Each stage feeds its own output back as data, so any power-up state divides.} 0 60 0 0 0.25 0.25 {}
T {output buffer} 980 -260 0 0 0.25 0.25 {}
T {wire estimate} 1080 -30 0 0 0.25 0.25 {}
C {devices/ipin.sym} -120 -90 0 0 {name=p1 lab=clk}
C {devices/opin.sym} 1160 -75 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -120 -180 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -120 0 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -90 0 0 {name=MPC1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -150 0 0 {name=MPP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -90 0 0 {name=MNH1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -30 0 0 {name=MNC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -150 0 0 {name=MPO1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -90 0 0 {name=MNO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -30 0 0 {name=MNE1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -150 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -90 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l11 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l14 sig_type=std_logic lab=clk}
N 20 -180 180 -180 {}
N 180 -180 340 -180 {}
N 20 0 180 0 {}
N 180 0 340 0 {}
N 20 -60 70 -60 {}
N 70 -60 70 -90 {}
N 70 -90 140 -90 {}
C {devices/lab_pin.sym} 70 -60 0 1 {name=l15 sig_type=std_logic lab=hold1}
N 180 -120 230 -120 {}
N 230 -150 230 -120 {}
N 230 -120 230 -30 {}
N 230 -150 300 -150 {}
N 230 -30 300 -30 {}
C {devices/lab_pin.sym} 230 -120 0 1 {name=l16 sig_type=std_logic lab=pre1}
C {sky130_fd_pr/pfet_01v8.sym} 550 -150 0 0 {name=MPD2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 550 -90 0 0 {name=MPC2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 550 -30 0 0 {name=MND2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 710 -150 0 0 {name=MPP2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 710 -90 0 0 {name=MNH2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 710 -30 0 0 {name=MNC2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 870 -150 0 0 {name=MPO2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 870 -90 0 0 {name=MNO2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 870 -30 0 0 {name=MNE2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -150 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -150 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 890 -150 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -90 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 -90 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 -30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 890 -90 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 890 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 530 -150 0 0 {name=l26 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 530 -30 0 0 {name=l27 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 690 -150 0 0 {name=l28 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 690 -30 0 0 {name=l29 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 850 -90 0 0 {name=l30 sig_type=std_logic lab=half}
N 570 -180 730 -180 {}
N 730 -180 890 -180 {}
N 570 0 730 0 {}
N 730 0 890 0 {}
N 570 -60 620 -60 {}
N 620 -60 620 -90 {}
N 620 -90 690 -90 {}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l31 sig_type=std_logic lab=hold2}
N 730 -120 780 -120 {}
N 780 -150 780 -120 {}
N 780 -120 780 -30 {}
N 780 -150 850 -150 {}
N 780 -30 850 -30 {}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l32 sig_type=std_logic lab=pre2}
N -120 -180 20 -180 {}
N -120 0 20 0 {}
N -120 -90 -20 -90 {}
C {devices/lab_pin.sym} 570 -180 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 0 0 0 {name=l34 sig_type=std_logic lab=vss}
N 340 -120 400 -120 {}
N 400 -120 400 -90 {}
N 400 -90 530 -90 {}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l35 sig_type=std_logic lab=half}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -105 0 0 {name=MPOUT L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -45 0 0 {name=MNOUT L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -135 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -105 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -15 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -45 0 1 {name=l39 sig_type=std_logic lab=vss}
N 890 -120 950 -120 {}
N 950 -120 950 -75 {}
N 950 -75 980 -75 {}
N 980 -105 980 -75 {}
N 980 -75 980 -45 {}
C {devices/lab_pin.sym} 950 -120 0 1 {name=l40 sig_type=std_logic lab=quarter}
N 1020 -75 1060 -75 {}
N 1060 -75 1160 -75 {}
C {devices/capa.sym} 1060 -45 0 0 {name=CWO m=1 value=10f}
C {devices/lab_pin.sym} 1060 -15 0 1 {name=l41 sig_type=std_logic lab=vss}
