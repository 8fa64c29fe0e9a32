v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_cml.sch    PMOS-input CML clock buffer
* ------------------------------------------------------------------
* Typed out by xschem/chain_leaves.py. Edit the script and rerun it, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_cml
typed out by xschem/chain_leaves.py} -900 -880 0 0 0.4 0.4 {}
C {devices/ipin.sym} -900 -800 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -900 -760 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -900 -720 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -900 -680 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -900 -640 0 0 {name=p5 lab=pcml}
C {devices/iopin.sym} -900 -600 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -900 -560 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MT L=0.5 W=5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=pcml}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {30 units, 1.5 mA} 60 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -200 0 0 {name=MINP L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -170 0 1 {name=l5 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -170 -200 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} -130 -230 0 1 {name=l7 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} -130 -200 0 1 {name=l8 sig_type=std_logic lab=common}
T {well on the source node} -90 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MINN L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l9 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l11 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l12 sig_type=std_logic lab=common}
C {sky130_fd_pr/res_high_po.sym} -150 0 0 0 {name=RLP W=2.85 L=2.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -30 0 1 {name=l13 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -150 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -170 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RLN W=2.85 L=2.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l16 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 200 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {about 420 Ohm, 0.6 V swing} 260 -20 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 -200 0 0 {name=CWP m=1 value=10f}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l19 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wire estimate} 560 -220 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 -50 0 0 {name=CWN m=1 value=10f}
C {devices/lab_pin.sym} 500 -80 0 1 {name=l21 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l22 sig_type=std_logic lab=vss}
T {wire estimate} 560 -70 0 0 0.25 0.25 {}
