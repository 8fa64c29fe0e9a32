v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_lvl.sch    CML to CMOS level stage
* ------------------------------------------------------------------
* Typed out by xschem/chain_leaves.py. Edit the script and rerun it, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_lvl
typed out by xschem/chain_leaves.py} -900 -880 0 0 0.4 0.4 {}
C {devices/ipin.sym} -900 -800 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -900 -760 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -900 -720 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -900 -680 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -900 -640 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -300 0 0 {name=CCA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -330 0 1 {name=l1 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -300 -270 0 1 {name=l2 sig_type=std_logic lab=in_p}
T {AC coupling, about 100 fF} -240 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -150 -300 0 0 {name=RFA W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -330 0 1 {name=l3 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} -150 -270 0 1 {name=l4 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -170 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
T {self bias} -90 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=MPA L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l6 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l7 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l10 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} -320 0 0 0 {name=l11 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -280 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {low Vt for overdrive at 1.71 V and -40 C} -240 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CCD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l14 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l15 sig_type=std_logic lab=in_n}
T {dummy of the first stage} 460 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 550 -300 0 0 {name=RFD W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 -330 0 1 {name=l16 sig_type=std_logic lab=stage_n}
C {devices/lab_pin.sym} 550 -270 0 1 {name=l17 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPD L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 sig_type=std_logic lab=stage_n}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l20 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MND L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l23 sig_type=std_logic lab=stage_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l24 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 420 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 250 0 0 {name=MPB L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 280 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -320 250 0 0 {name=l28 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} -280 220 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 250 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 350 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 320 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -320 350 0 0 {name=l32 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} -280 380 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 350 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 300 0 0 {name=CWO m=1 value=5f}
C {devices/lab_pin.sym} 0 270 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 330 0 1 {name=l36 sig_type=std_logic lab=vss}
T {wire estimate} 60 280 0 0 0.25 0.25 {}
