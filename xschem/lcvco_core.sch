v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_core.sch    cross-coupled PMOS pair of the 0 V tank
* ------------------------------------------------------------------
* Typed out by xschem/tank_leaves.py. Edit the script and rerun it, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_core
typed out by xschem/tank_leaves.py} -160 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} -160 -400 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -160 -360 0 0 {name=p2 lab=tank_n}
C {devices/iopin.sym} -160 -320 0 0 {name=p3 lab=tail}
T {pair
four fingers a side for an ABBA common-centroid layout
W 720 um a side sets gm Rp / 2 near 2 in band 15 at fast_hot for 0.6 pF differential} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=M1 L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l1 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l2 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 140 -90 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l4 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 120 140 0 0 {name=M5 L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 170 0 1 {name=l5 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 100 140 0 0 {name=l6 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 140 110 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 140 140 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=M2 L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l10 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 340 -90 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=M6 L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l13 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 300 140 0 0 {name=l14 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 340 110 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 140 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 0 {name=M3 L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l17 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l18 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 520 140 0 0 {name=M7 L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l21 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 500 140 0 0 {name=l22 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 540 110 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 140 0 1 {name=l24 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 720 -60 0 0 {name=M4 L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l25 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l26 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l28 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 720 140 0 0 {name=M8 L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l29 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 700 140 0 0 {name=l30 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 740 110 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 140 0 1 {name=l32 sig_type=std_logic lab=tail}
