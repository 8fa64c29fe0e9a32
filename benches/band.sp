* band array bench
* ----------------------------------------------------------------------------
* band.sp    band array capacitance of every code
* ----------------------------------------------------------------------------

* band array on an ideal tank at 0 V
xband tank_p tank_n band0 band1 band2 band3 vdd 0 lcvco_band
vsupply vdd    0 {vdd}
v_tank_p tank_p 0 dc 0 ac  0.5
v_tank_n tank_n 0 dc 0 ac -0.5

* code bits, through 1 kOhm
e_band0 band0_src 0 vdd 0 0
e_band1 band1_src 0 vdd 0 0
e_band2 band2_src 0 vdd 0 0
e_band3 band3_src 0 vdd 0 0
r_band0 band0_src band0 1k
r_band1 band1_src band1 1k
r_band2 band2_src band2 1k
r_band3 band3_src band3 1k

.control
set num_threads=1
let freq = 1.25e9
let cap = vector(16)
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  alter e_band0 gain = bit0
  alter e_band1 gain = bit1
  alter e_band2 gain = bit2
  alter e_band3 gain = bit3
  ac lin 1 1.25g 1.25g
  let cap[code] = -imag(i(v_tank_p)) / (2 * pi * freq)
  destroy all
  let code = code + 1
end

* steps between adjacent codes
let step = cap[1,15] - cap[0,14]
let min_step_ff = vecmin(step) * 1e15
let off_ff = cap[0] * 1e15
let lsb_ff = (cap[15] - cap[0]) / 15 * 1e15
let full_ff = cap[15] * 1e15
echo "min_step_ff = $&min_step_ff"
echo "off_ff = $&off_ff"
echo "lsb_ff = $&lsb_ff"
echo "full_ff = $&full_ff"
.endc
.end
