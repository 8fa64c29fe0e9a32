v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_cml.sch    PMOS-input CML clock buffer
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_cml} -300 -380 0 0 0.4 0.4 {}
T {30 units of the tail's pbias mirror, 1.5 mA} 50 -230 0 0 0.25 0.25 {}
T {wells on the common source, so the
pair sees no body effect at 0 V inputs} 200 -110 0 0 0.25 0.25 {}
T {about 420 Ohm each, 0.6 V single-ended swing} -100 180 0 0 0.25 0.25 {}
T {wire estimates} 240 50 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -280 0 1 {name=p6 lab=vdd}
C {devices/ipin.sym} -300 -200 0 0 {name=p5 lab=pcml}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 300 -60 0 1 {name=p2 lab=in_n}
C {devices/opin.sym} -300 0 0 1 {name=p4 lab=out_n}
C {devices/opin.sym} 300 0 0 0 {name=p3 lab=out_p}
C {devices/iopin.sym} -300 140 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MT L=0.5 W=5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -150 -60 0 0 {name=MINP L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -60 0 1 {name=l2 sig_type=std_logic lab=common}
C {sky130_fd_pr/pfet_01v8.sym} 150 -60 0 1 {name=MINN L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 130 -60 0 0 {name=l3 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=common}
C {sky130_fd_pr/res_high_po.sym} -130 70 0 0 {name=RLP W=2.85 L=2.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 70 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 130 70 0 0 {name=RLN W=2.85 L=2.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 110 70 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/capa.sym} -220 70 0 0 {name=CWN m=1 value=10f}
C {devices/capa.sym} 220 70 0 0 {name=CWP m=1 value=10f}
N -300 -280 20 -280 {lab=vdd}
N 20 -280 20 -230 {lab=vdd}
N -300 -200 -20 -200 {lab=pcml}
N 20 -170 20 -120 {lab=common}
N -130 -120 20 -120 {lab=common}
N 20 -120 130 -120 {lab=common}
N -130 -120 -130 -90 {lab=common}
N 130 -120 130 -90 {lab=common}
N -300 -60 -170 -60 {lab=in_p}
N 300 -60 170 -60 {lab=in_n}
N -130 -30 -130 0 {lab=out_n}
N -130 0 -130 40 {lab=out_n}
N -300 0 -130 0 {lab=out_n}
N 130 -30 130 0 {lab=out_p}
N 130 0 130 40 {lab=out_p}
N 130 0 300 0 {lab=out_p}
N -220 40 -220 0 {lab=out_n}
N 220 40 220 0 {lab=out_p}
N -130 100 -130 140 {lab=vss}
N 130 100 130 140 {lab=vss}
N -220 100 -220 140 {lab=vss}
N 220 100 220 140 {lab=vss}
N -300 140 -220 140 {lab=vss}
N -220 140 -130 140 {lab=vss}
N -130 140 130 140 {lab=vss}
N 130 140 220 140 {lab=vss}
