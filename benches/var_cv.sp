* lcvco_var large-signal C-V testbench
* ----------------------------------------------------------------------------
* var_cv.sp    varactor C-V under a 1.25 GHz differential drive
* ----------------------------------------------------------------------------

.param amp=0.45 freq=1.25g vtune_v=0.9

* device under test
xdut tank_p tank_n vtune pbias vdd 0 lcvco_var
vsupply vdd 0 {vdd}

* tuning line through 1 kOhm
vtune_src vtune_in 0 {vtune_v}
rtune     vtune_in vtune 1k

* bias reference, two mirror units fed by the 100 uA sink
xref0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xref1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
ibias_s pbias 0 100u
rbias   pbias 0 1meg
cbias   pbias 0 0.5p

* differential drive through 5 Ohm
v_drive_p drive_p 0 dc 0 sin(0 {amp} {freq})
v_drive_n drive_n 0 dc 0 sin(0 {-amp} {freq})
r_drive_p drive_p tank_p 5
r_drive_n drive_n tank_n 5

.control
set num_threads=1
let f0 = 1.25e9
let period = 1 / f0
let points = 13
let vt = 0.3 + 0.1 * vector(points)
let cdiff = vector(points)

* one operating point per tuning step
* The circuit is reset before each step because a later operating point
* started from the last transient state can settle on a false solution.
let k = 0
while k < points
  let vnow = vt[k]
  alterparam vtune_v = $&vnow
  reset
  tran 2p 40n 0 2p
  let t1 = 40n - 4 * period
  let ip = -i(v_drive_p)
  let vd = v(tank_p) - v(tank_n)
  let icos = ip * cos(2 * pi * f0 * time)
  let isin = ip * sin(2 * pi * f0 * time)
  let vcos = vd * cos(2 * pi * f0 * time)
  let vsin = vd * sin(2 * pi * f0 * time)
  meas tran ic integ icos from=$&t1 to=40n
  meas tran is integ isin from=$&t1 to=40n
  meas tran vc integ vcos from=$&t1 to=40n
  meas tran vs integ vsin from=$&t1 to=40n
  let cdiff[k] = (ic * vs - is * vc) / (vc * vc + vs * vs) / (2 * pi * f0)
  destroy all
  let k = k + 1
end

* table
let k = 0
while k < points
  let c_ff = cdiff[k] * 1e15
  let units = floor(vt[k] + 0.05)
  let tenths = floor(vt[k] * 10 + 0.5) - 10 * units
  echo "c_{$&units}v{$&tenths}_ff = $&c_ff"
  let k = k + 1
end

* midpoint of the C-V
let half = (cdiff[0] + cdiff[points - 1]) / 2
let center_v = 0
let k = 1
while k < points
  if center_v = 0
    if cdiff[k] >= half
      let center_v = vt[k - 1] + 0.1 * (half - cdiff[k - 1]) / (cdiff[k] - cdiff[k - 1])
    end
  end
  let k = k + 1
end
let cmin_ff = cdiff[0] * 1e15
let cmax_ff = cdiff[points - 1] * 1e15
let delta_ff = cmax_ff - cmin_ff
echo "cmin_ff = $&cmin_ff"
echo "cmax_ff = $&cmax_ff"
echo "delta_ff = $&delta_ff"
echo "center_v = $&center_v"
.endc
.end
