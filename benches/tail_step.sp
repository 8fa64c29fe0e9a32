* tail code step bench
*----------------------------------------------------------------------
* tail_step.sp  tail code step and gate line disturbance
*----------------------------------------------------------------------

.options num_threads=1

*======================================================================
* Supply and reference
*======================================================================
vsup    vdd     0       {vdd}
vgnd    vss     0       0
iref    ibias   0       100u
rref    ibias   0       1Meg
cref    ibias   0       0.5p

*======================================================================
* Control pins, 1 kOhm source, 100 ps edges
*======================================================================
vrst    rst_s   0       {vdd}
vt0     tail0_s 0       pwl(0 0 200n 0 200.1n {vdd})
vt1     tail1_s 0       0
vt2     tail2_s 0       {vdd}
vb0     band0_s 0       0
vb1     band1_s 0       0
vb2     band2_s 0       0
vb3     band3_s 0       {vdd}
rrst    rst_s   rst_n   1k
rt0     tail0_s tail0   1k
rt1     tail1_s tail1   1k
rt2     tail2_s tail2   1k
rb0     band0_s band0   1k
rb1     band1_s band1   1k
rb2     band2_s band2   1k
rb3     band3_s band3   1k

*======================================================================
* Device under test, core stand-in on tail
*======================================================================
xt vdd vss ibias rst_n tail0 tail1 tail2 band0 band1 band2 band3 tail pbias pcml lcvco_tail

* Diode-connected pfet pair of the core's width takes the place of the core.
vitail  tail    tcore   0
xpa vss vss tcore tcore sky130_fd_pr__pfet_01v8 L=0.15 W=500 nf=100 ad=72.5 as=72.5 pd=529 ps=529
+ nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0 mult=1 m=1
xpb vss vss tcore tcore sky130_fd_pr__pfet_01v8 L=0.15 W=500 nf=100 ad=72.5 as=72.5 pd=529 ps=529
+ nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0 mult=1 m=1

* The varactor's nine bias units and the CML tail load their own lines.
xub     pbias_d pbias   vdd     vdd     sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45
+ pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=9 m=9
rub     pbias_d 0       1.8k
xuc     pcml_d  pcml    vdd     vdd     sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45
+ pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=30 m=30
vuc     pcml_d  0       0.9

*======================================================================
* Run and figures
*======================================================================
.control
tran 100p 1.2u 0 1n
meas tran pline_before find v(xt.ptail) at=190n
meas tran pline_low    min  v(xt.ptail) from=199n to=1.2u
meas tran pline_high   max  v(xt.ptail) from=199n to=1.2u
meas tran itail_low    find i(vitail) at=190n
meas tran itail_high   find i(vitail) at=1.2u
let step_down = pline_before - pline_low
let step_up   = pline_high - pline_before
let bias_step_mv   = 1000 * (step_down > step_up ? step_down : step_up)
let itail_before_ma = 1000 * itail_low
let itail_after_ma  = 1000 * itail_high
echo "bias_step_mv = $&bias_step_mv"
echo "itail_before_ma = $&itail_before_ma"
echo "itail_after_ma = $&itail_after_ma"
.endc

.end
