mudth func: held samples of a slow full-scale sine at mid code
.include spice/mudth.spice
.include benches/supply.inc
.include benches/env.inc
.include benches/clock.inc
.include benches/normal_mode.inc

* full-scale differential sine, 5 MS/s / 16
.param fin=312.5k amp=0.4
vinp_src vinp_s 0 sin({vcmi_level} {amp} {fin} 0 0 10)
vinn_src vinn_s 0 sin({vcmi_level} {-amp} {fin} 0 0 10)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo vcmx ibias clk
+ trim4 trim3 trim2 trim1 trim0 test_en test_side test_sel vtest mudth

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp_s) v(vinn_s) v(vdd_pin) i(vsense)
tran 0.2n 4.9u 0 2n
let vd_out = v(voutp) - v(voutn)
let vd_in = v(vinp_s) - v(vinn_s)

* samples 8 to 23, after the common-mode loop has settled
let first = 8
let count = 16
let worst = 0
let k = first
while k < first + count
  let edge = 95n + k*200n + 0.25n
  let read = edge + 90n
  let vin_k = 1e9
  let vout_k = 1e9
  meas tran vin_k find vd_in at=$&edge
  meas tran vout_k find vd_out at=$&read
  if vin_k > 1e8 or vout_k > 1e8
    echo "error: no held sample at $&edge"
    quit 1
  end
  let err = abs(vout_k - vin_k)
  if err > worst
    let worst = err
  end
  let k = k + 1
end
let max_error_mv = worst*1e3

let t0 = 95n + first*200n
let t1 = t0 + count*200n
let supply_power = v(vdd_pin)*i(vsense)
let power_avg = 1e9
meas tran power_avg avg supply_power from=$&t0 to=$&t1
if power_avg > 1e8
  echo "error: no supply power from $&t0 to $&t1"
  quit 1
end
let power_mw = power_avg*1e3
echo "max_error_mv = $&max_error_mv"
echo "power_mw = $&power_mw"

* the samples again for scripts/func_fit.py, in plots of their own after the figures are printed,
* because meas would print each value as a figure and echo keeps only 6 digits
let dvd_in = deriv(vd_in)
let edges = vector(count)
let reads = vector(count)
let k = 0
while k < count
  let edges[k] = 95n + (first + k)*200n + 0.25n
  let reads[k] = edges[k] + 90n
  let k = k + 1
end
set simplot = $curplot

setplot new
let read_s = {$simplot}.reads
setscale read_s
let held = interpolate({$simplot}.vd_out)
set readplot = $curplot

setplot new
let edge_s = {$simplot}.edges
setscale edge_s
let vin_v = interpolate({$simplot}.vd_in)
let slope_v_per_s = interpolate({$simplot}.dvd_in)
let held_v = {$readplot}.held
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata held_samples.txt vin_v slope_v_per_s held_v
.endc
.end
