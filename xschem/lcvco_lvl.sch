v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_lvl.sch    CML to CMOS level stage
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_lvl} -400 -380 0 0 0.4 0.4 {}
T {AC coupling, about 100 fF} -420 -60 0 0 0.25 0.25 {}
T {self bias at the trip point} -330 -300 0 0 0.25 0.25 {}
T {low Vt for overdrive at 1.71 V and -40 C} -150 -20 0 0 0.25 0.25 {}
T {dummy of the first stage, so in_n
carries the same load as in_p} -420 250 0 0 0.25 0.25 {}
T {wire estimate} 90 -60 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -340 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 330 0 1 {name=p5 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 200 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 140 -100 0 0 {name=p3 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -30 0 0 {name=CCA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -230 -230 0 0 {name=RFA W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 -230 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -160 0 0 {name=MPA L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -160 -190 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 -160 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -40 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -160 -10 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -160 -40 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -160 0 0 {name=MPB L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -190 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -40 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -10 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -40 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/capa.sym} 60 -40 0 0 {name=CWO m=1 value=5f}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 170 0 0 {name=CCD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -230 60 0 0 {name=RFD W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 60 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 100 0 0 {name=MPD L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -160 70 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 100 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 220 0 0 {name=MND L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -160 250 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -160 220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 -100 0 0 {name=l16 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -120 -100 0 1 {name=l17 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} -300 140 0 0 {name=l18 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} -120 160 0 1 {name=l19 sig_type=std_logic lab=stage_n}
N -400 0 -300 0 {lab=in_p}
N -300 -60 -300 -100 {lab=bias_p}
N -300 -100 -230 -100 {lab=bias_p}
N -230 -100 -200 -100 {lab=bias_p}
N -230 -200 -230 -100 {lab=bias_p}
N -200 -160 -200 -100 {lab=bias_p}
N -200 -100 -200 -40 {lab=bias_p}
N -160 -130 -160 -100 {lab=stage_p}
N -160 -100 -160 -70 {lab=stage_p}
N -160 -100 -120 -100 {lab=stage_p}
N -120 -100 -60 -100 {lab=stage_p}
N -230 -260 -230 -280 {lab=stage_p}
N -230 -280 -120 -280 {lab=stage_p}
N -120 -280 -120 -100 {lab=stage_p}
N -60 -160 -60 -100 {lab=stage_p}
N -60 -100 -60 -40 {lab=stage_p}
N -20 -130 -20 -100 {lab=out}
N -20 -100 -20 -70 {lab=out}
N -20 -100 60 -100 {lab=out}
N 60 -100 140 -100 {lab=out}
N 60 -70 60 -100 {lab=out}
N -400 200 -300 200 {lab=in_n}
N -300 140 -230 140 {lab=bias_n}
N -230 140 -200 140 {lab=bias_n}
N -230 90 -230 140 {lab=bias_n}
N -200 100 -200 140 {lab=bias_n}
N -200 140 -200 220 {lab=bias_n}
N -160 130 -160 160 {lab=stage_n}
N -160 160 -160 190 {lab=stage_n}
N -160 160 -120 160 {lab=stage_n}
N -230 30 -230 10 {lab=stage_n}
N -230 10 -120 10 {lab=stage_n}
N -120 10 -120 160 {lab=stage_n}
