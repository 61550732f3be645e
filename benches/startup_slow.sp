mudth startup_slow: 10 us supply ramp from zero, every capacitor discharged, clock running
.include spice/mudth.spice
.include benches/normal_mode.inc

* supply ramps over 10 us; references, bias, clock and input follow it
.param ramp=10u fin=312.5k amp=0.4
vsup vdd_pin 0 pwl(0 0 {ramp} {vdd})
vsense vdd_pin vdd 0
bscale scale 0 v=min(time/{ramp}, 1)
rscale scale 0 1meg
bbias vdd ibias i=10u*v(scale)

brefi vcmi_src 0 v=0.8*v(scale)
rrefi vcmi_src vcmi 100
brefo vcmo_src 0 v=0.8*v(scale)
rrefo vcmo_src vcmo 100
brefx vcmx_src 0 v=0.55*v(scale)
rrefx vcmx_src vcmx 100

vclk_unit clk_unit 0 pulse(1 0 95n 0.5n 0.5n 99.5n 200n)
bclk clk_src 0 v=v(clk_unit)*v(vdd_pin)
rclk clk_src clk 50

vsine sine 0 sin(0 1 {fin} 0 0 10)
binp vinp_s 0 v=(0.8 + {amp}*v(sine))*v(scale)
binn vinn_s 0 v=(0.8 - {amp}*v(sine))*v(scale)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xload_p voutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload_n voutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo vcmx ibias clk
+ trim4 trim3 trim2 trim1 trim0 test_en test_side test_sel vtest mudth

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp_s) v(vinn_s) v(vdd)
* Between clock edges the step is held to 2 ns, and the edges are breakpoints of the clock source.
tran 0.2n 16.2u 0 2n uic
let vd_out = v(voutp) - v(voutn)
let vd_in = v(vinp_s) - v(vinn_s)

* vdd reaching 1.62 V
* The level is 1 uV short of 1.62 V, because a corner whose supply is 1.62 V reaches it only at
* the last point of the ramp.
let level = 1.62 - 1u
let count = length(time)
let up = v(vdd) ge level
let index = count - vecmax(up*(count - vector(count)))
if index < 1 or index > count - 1
  echo "error: vdd never reaches 1.62 V"
  quit 1
end
let supply_up = time[index-1] + (level - v(vdd)[index-1])*(time[index] - time[index-1])/(v(vdd)[index] - v(vdd)[index-1])
let supply_up_us = supply_up*1e6
print supply_up_us

* held samples from the first hold edge after vdd is up
* The last sample that misses the function limit sets the start-up time.
let limit = 8m
let k = ceil((supply_up - 95n - 0.25n)/200n)
let first_edge = 95n + k*200n + 0.25n
let settled_at = first_edge
let last = 80
while k <= last
  let edge = 95n + k*200n + 0.25n
  let read = edge + 90n
  let vin_k = 1e9
  let vout_k = 1e9
  meas tran vin_k find vd_in at=edge
  meas tran vout_k find vd_out at=read
  if vin_k > 1e8 or vout_k > 1e8
    echo "error: no held sample at $&edge"
    quit 1
  end
  if abs(vout_k - vin_k) > limit
    let settled_at = edge + 200n
  end
  let k = k + 1
end
if settled_at > 95n + (last - 4)*200n + 0.25n
  echo "error: the last five samples do not all hold within the function limit"
  quit 1
end
let time_us = (settled_at - supply_up)*1e6
print time_us
.endc
.end
