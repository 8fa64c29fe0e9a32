v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_tail.sch    tail current array and bias filters
* ------------------------------------------------------------------
* Typed out by xschem/chain_leaves.py. Edit the script and rerun it, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {lcvco_tail
typed out by xschem/chain_leaves.py} -900 -880 0 0 0.4 0.4 {}
C {devices/iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -760 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -900 -720 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -900 -680 0 0 {name=p4 lab=rst_n}
C {devices/ipin.sym} -900 -640 0 0 {name=p5 lab=tail0}
C {devices/ipin.sym} -900 -600 0 0 {name=p6 lab=tail1}
C {devices/ipin.sym} -900 -560 0 0 {name=p7 lab=tail2}
C {devices/ipin.sym} -900 -520 0 0 {name=p8 lab=band0}
C {devices/ipin.sym} -900 -480 0 0 {name=p9 lab=band1}
C {devices/ipin.sym} -900 -440 0 0 {name=p10 lab=band2}
C {devices/ipin.sym} -900 -400 0 0 {name=p11 lab=band3}
C {devices/opin.sym} -900 -360 0 0 {name=p12 lab=tail}
C {devices/opin.sym} -900 -320 0 0 {name=p13 lab=pbias}
C {devices/opin.sym} -900 -280 0 0 {name=p14 lab=pcml}
T {Reference and filters} -600 -880 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -700 0 0 {name=MREF L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -670 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -620 -700 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -580 -730 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {two mirror units, 100 uA} -540 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -450 0 0 {name=MPRST L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -420 0 1 {name=l5 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -620 -450 0 0 {name=l6 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} -580 -480 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -350 0 0 {name=MNRST L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -380 0 1 {name=l9 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -620 -350 0 0 {name=l10 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} -580 -320 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -350 0 1 {name=l12 sig_type=std_logic lab=vss}
T {bypass drive} -540 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -200 -700 0 0 {name=RRT1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -730 0 1 {name=l13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -200 -670 0 1 {name=l14 sig_type=std_logic lab=ptail_1}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l15 sig_type=std_logic lab=vss}
T {1.2 Meg in four segments} -140 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -200 -590 0 0 {name=RRT2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -620 0 1 {name=l16 sig_type=std_logic lab=ptail_1}
C {devices/lab_pin.sym} -200 -560 0 1 {name=l17 sig_type=std_logic lab=ptail_2}
C {devices/lab_pin.sym} -220 -590 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -480 0 0 {name=RRT3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -510 0 1 {name=l19 sig_type=std_logic lab=ptail_2}
C {devices/lab_pin.sym} -200 -450 0 1 {name=l20 sig_type=std_logic lab=ptail_3}
C {devices/lab_pin.sym} -220 -480 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -370 0 0 {name=RRT4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -400 0 1 {name=l22 sig_type=std_logic lab=ptail_3}
C {devices/lab_pin.sym} -200 -340 0 1 {name=l23 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -220 -370 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -600 0 0 {name=MBYRT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l25 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l26 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 -600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {shorts the filter while rst_n is low} 40 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -350 0 0 {name=MCAPRT L=20 W=20 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -320 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -350 0 0 {name=l30 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 0 -380 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {filter cap to vdd} 40 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 250 -700 0 0 {name=RRB1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -730 0 1 {name=l33 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 250 -670 0 1 {name=l34 sig_type=std_logic lab=pbias_1}
C {devices/lab_pin.sym} 230 -700 0 0 {name=l35 sig_type=std_logic lab=vss}
T {1.2 Meg in four segments} 310 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 250 -590 0 0 {name=RRB2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -620 0 1 {name=l36 sig_type=std_logic lab=pbias_1}
C {devices/lab_pin.sym} 250 -560 0 1 {name=l37 sig_type=std_logic lab=pbias_2}
C {devices/lab_pin.sym} 230 -590 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 -480 0 0 {name=RRB3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -510 0 1 {name=l39 sig_type=std_logic lab=pbias_2}
C {devices/lab_pin.sym} 250 -450 0 1 {name=l40 sig_type=std_logic lab=pbias_3}
C {devices/lab_pin.sym} 230 -480 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 -370 0 0 {name=RRB4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -400 0 1 {name=l42 sig_type=std_logic lab=pbias_3}
C {devices/lab_pin.sym} 250 -340 0 1 {name=l43 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 230 -370 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 -600 0 0 {name=MBYRB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -630 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 410 -600 0 0 {name=l46 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 450 -570 0 1 {name=l47 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 450 -600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {shorts the filter while rst_n is low} 490 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 -350 0 0 {name=MCAPRB L=20 W=20 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -320 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 410 -350 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 450 -380 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 -350 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {filter cap to vdd} 490 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 -700 0 0 {name=RRC1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -730 0 1 {name=l53 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 700 -670 0 1 {name=l54 sig_type=std_logic lab=pcml_1}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l55 sig_type=std_logic lab=vss}
T {1.2 Meg in four segments} 760 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 -590 0 0 {name=RRC2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -620 0 1 {name=l56 sig_type=std_logic lab=pcml_1}
C {devices/lab_pin.sym} 700 -560 0 1 {name=l57 sig_type=std_logic lab=pcml_2}
C {devices/lab_pin.sym} 680 -590 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -480 0 0 {name=RRC3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -510 0 1 {name=l59 sig_type=std_logic lab=pcml_2}
C {devices/lab_pin.sym} 700 -450 0 1 {name=l60 sig_type=std_logic lab=pcml_3}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -370 0 0 {name=RRC4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l62 sig_type=std_logic lab=pcml_3}
C {devices/lab_pin.sym} 700 -340 0 1 {name=l63 sig_type=std_logic lab=pcml}
C {devices/lab_pin.sym} 680 -370 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 -600 0 0 {name=MBYRC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l65 sig_type=std_logic lab=pcml}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l66 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l67 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 900 -600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {shorts the filter while rst_n is low} 940 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -350 0 0 {name=MCAPRC L=20 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -350 0 0 {name=l70 sig_type=std_logic lab=pcml}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {filter cap to vdd} 940 -370 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 -650 0 0 {name=CWT m=1 value=10f}
C {devices/lab_pin.sym} 1200 -680 0 1 {name=l73 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 -620 0 1 {name=l74 sig_type=std_logic lab=vss}
T {wire estimate} 1260 -670 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 -500 0 0 {name=CWB m=1 value=20f}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l75 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l76 sig_type=std_logic lab=vss}
T {wire estimate} 1260 -520 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 -350 0 0 {name=CWC m=1 value=20f}
C {devices/lab_pin.sym} 1200 -380 0 1 {name=l77 sig_type=std_logic lab=pcml}
C {devices/lab_pin.sym} 1200 -320 0 1 {name=l78 sig_type=std_logic lab=vss}
T {wire estimate} 1260 -370 0 0 0.25 0.25 {}
T {Tail array} -600 -120 0 0 0.35 0.35 {}
T {Base of 32 units always on, tail bits 9, 18 and 36 units, band bits 5, 10, 20 and 40 units.} -600 -80 0 0 0.25 0.25 {}
T {Switches sit in the drains so that the gate line never sees a code change.} -600 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 80 0 0 {name=MUBASE L=0.5 W=5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 110 0 1 {name=l79 sig_type=std_logic lab=drain_base}
C {devices/lab_pin.sym} -620 80 0 0 {name=l80 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -580 50 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 80 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {32 units} -540 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 190 0 0 {name=MSBASE L=0.35 W=6 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 220 0 1 {name=l83 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -620 190 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 160 0 1 {name=l85 sig_type=std_logic lab=drain_base}
C {devices/lab_pin.sym} -580 190 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {low Vt, source near 1 V} -540 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -270 80 0 0 {name=MUTAIL0 L=0.5 W=5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 110 0 1 {name=l87 sig_type=std_logic lab=drain_tail0}
C {devices/lab_pin.sym} -290 80 0 0 {name=l88 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -250 50 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -250 80 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {9 units} -210 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -270 190 0 0 {name=MSTAIL0 L=0.35 W=6 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -250 220 0 1 {name=l91 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -290 190 0 0 {name=l92 sig_type=std_logic lab=switch_tail0}
C {devices/lab_pin.sym} -250 160 0 1 {name=l93 sig_type=std_logic lab=drain_tail0}
C {devices/lab_pin.sym} -250 190 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -270 310 0 0 {name=MPTAIL0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 340 0 1 {name=l95 sig_type=std_logic lab=switch_tail0}
C {devices/lab_pin.sym} -290 310 0 0 {name=l96 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} -250 280 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -250 310 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -270 410 0 0 {name=MNTAIL0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 380 0 1 {name=l99 sig_type=std_logic lab=switch_tail0}
C {devices/lab_pin.sym} -290 410 0 0 {name=l100 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} -250 440 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -250 410 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 80 0 0 {name=MUTAIL1 L=0.5 W=5 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 110 0 1 {name=l103 sig_type=std_logic lab=drain_tail1}
C {devices/lab_pin.sym} 40 80 0 0 {name=l104 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 80 50 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 80 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {18 units} 120 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 190 0 0 {name=MSTAIL1 L=0.35 W=6 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 220 0 1 {name=l107 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 40 190 0 0 {name=l108 sig_type=std_logic lab=switch_tail1}
C {devices/lab_pin.sym} 80 160 0 1 {name=l109 sig_type=std_logic lab=drain_tail1}
C {devices/lab_pin.sym} 80 190 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 310 0 0 {name=MPTAIL1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 340 0 1 {name=l111 sig_type=std_logic lab=switch_tail1}
C {devices/lab_pin.sym} 40 310 0 0 {name=l112 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 80 280 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 310 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 60 410 0 0 {name=MNTAIL1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 380 0 1 {name=l115 sig_type=std_logic lab=switch_tail1}
C {devices/lab_pin.sym} 40 410 0 0 {name=l116 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 80 440 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 410 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 390 80 0 0 {name=MUTAIL2 L=0.5 W=5 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 110 0 1 {name=l119 sig_type=std_logic lab=drain_tail2}
C {devices/lab_pin.sym} 370 80 0 0 {name=l120 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 410 50 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 410 80 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {36 units} 450 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 390 190 0 0 {name=MSTAIL2 L=0.35 W=6 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 410 220 0 1 {name=l123 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 370 190 0 0 {name=l124 sig_type=std_logic lab=switch_tail2}
C {devices/lab_pin.sym} 410 160 0 1 {name=l125 sig_type=std_logic lab=drain_tail2}
C {devices/lab_pin.sym} 410 190 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 390 310 0 0 {name=MPTAIL2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 340 0 1 {name=l127 sig_type=std_logic lab=switch_tail2}
C {devices/lab_pin.sym} 370 310 0 0 {name=l128 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 410 280 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 410 310 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 390 410 0 0 {name=MNTAIL2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 380 0 1 {name=l131 sig_type=std_logic lab=switch_tail2}
C {devices/lab_pin.sym} 370 410 0 0 {name=l132 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 410 440 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 410 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 500 0 0 {name=MUBAND0 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 530 0 1 {name=l135 sig_type=std_logic lab=drain_band0}
C {devices/lab_pin.sym} -620 500 0 0 {name=l136 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -580 470 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 500 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {5 units} -540 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 610 0 0 {name=MSBAND0 L=0.35 W=6 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 640 0 1 {name=l139 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -620 610 0 0 {name=l140 sig_type=std_logic lab=switch_band0}
C {devices/lab_pin.sym} -580 580 0 1 {name=l141 sig_type=std_logic lab=drain_band0}
C {devices/lab_pin.sym} -580 610 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 730 0 0 {name=MPBAND0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 760 0 1 {name=l143 sig_type=std_logic lab=switch_band0}
C {devices/lab_pin.sym} -620 730 0 0 {name=l144 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} -580 700 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 730 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 830 0 0 {name=MNBAND0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 800 0 1 {name=l147 sig_type=std_logic lab=switch_band0}
C {devices/lab_pin.sym} -620 830 0 0 {name=l148 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} -580 860 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 830 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -270 500 0 0 {name=MUBAND1 L=0.5 W=5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 530 0 1 {name=l151 sig_type=std_logic lab=drain_band1}
C {devices/lab_pin.sym} -290 500 0 0 {name=l152 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -250 470 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -250 500 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {10 units} -210 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -270 610 0 0 {name=MSBAND1 L=0.35 W=6 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -250 640 0 1 {name=l155 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -290 610 0 0 {name=l156 sig_type=std_logic lab=switch_band1}
C {devices/lab_pin.sym} -250 580 0 1 {name=l157 sig_type=std_logic lab=drain_band1}
C {devices/lab_pin.sym} -250 610 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -270 730 0 0 {name=MPBAND1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 760 0 1 {name=l159 sig_type=std_logic lab=switch_band1}
C {devices/lab_pin.sym} -290 730 0 0 {name=l160 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} -250 700 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -250 730 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -270 830 0 0 {name=MNBAND1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 800 0 1 {name=l163 sig_type=std_logic lab=switch_band1}
C {devices/lab_pin.sym} -290 830 0 0 {name=l164 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} -250 860 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -250 830 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 500 0 0 {name=MUBAND2 L=0.5 W=5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 530 0 1 {name=l167 sig_type=std_logic lab=drain_band2}
C {devices/lab_pin.sym} 40 500 0 0 {name=l168 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 80 470 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 500 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {20 units} 120 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 610 0 0 {name=MSBAND2 L=0.35 W=6 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 640 0 1 {name=l171 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 40 610 0 0 {name=l172 sig_type=std_logic lab=switch_band2}
C {devices/lab_pin.sym} 80 580 0 1 {name=l173 sig_type=std_logic lab=drain_band2}
C {devices/lab_pin.sym} 80 610 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 730 0 0 {name=MPBAND2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 760 0 1 {name=l175 sig_type=std_logic lab=switch_band2}
C {devices/lab_pin.sym} 40 730 0 0 {name=l176 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 80 700 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 730 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 60 830 0 0 {name=MNBAND2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 800 0 1 {name=l179 sig_type=std_logic lab=switch_band2}
C {devices/lab_pin.sym} 40 830 0 0 {name=l180 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 80 860 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 830 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 390 500 0 0 {name=MUBAND3 L=0.5 W=5 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 530 0 1 {name=l183 sig_type=std_logic lab=drain_band3}
C {devices/lab_pin.sym} 370 500 0 0 {name=l184 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 410 470 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 410 500 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {40 units} 450 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 390 610 0 0 {name=MSBAND3 L=0.35 W=6 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 410 640 0 1 {name=l187 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 370 610 0 0 {name=l188 sig_type=std_logic lab=switch_band3}
C {devices/lab_pin.sym} 410 580 0 1 {name=l189 sig_type=std_logic lab=drain_band3}
C {devices/lab_pin.sym} 410 610 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 390 730 0 0 {name=MPBAND3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 760 0 1 {name=l191 sig_type=std_logic lab=switch_band3}
C {devices/lab_pin.sym} 370 730 0 0 {name=l192 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 410 700 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 410 730 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 390 830 0 0 {name=MNBAND3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 800 0 1 {name=l195 sig_type=std_logic lab=switch_band3}
C {devices/lab_pin.sym} 370 830 0 0 {name=l196 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 410 860 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 830 0 1 {name=l198 sig_type=std_logic lab=vss}
