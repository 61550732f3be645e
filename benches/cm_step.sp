mudth cm_step: a 50 mV input common-mode step at forced codes 0, 16 and 31
.include spice/mudth.spice
.include benches/supply.inc
.include benches/env.inc
.include benches/clock.inc

* inputs at vcmi, stepping by 50 mV in the track phase before hold edge 10
.param cm_step_time=2000n cm_step=50m
vinp_src vinp_s 0 pwl(0 {vcmi_level} {cm_step_time} {vcmi_level} {cm_step_time+1n} {vcmi_level+cm_step})
vinn_src vinn_s 0 pwl(0 {vcmi_level} {cm_step_time} {vcmi_level} {cm_step_time+1n} {vcmi_level+cm_step})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* normal mode, the code forced through 1k from the supply
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0
rten test_en 0 1k
rtside test_side 0 1k
rtsel test_sel 0 1k
rvtest vtest vcmi 1k
btrim4 trim4_s 0 v = {bit4}*v(vdd)
btrim3 trim3_s 0 v = {bit3}*v(vdd)
btrim2 trim2_s 0 v = {bit2}*v(vdd)
btrim1 trim1_s 0 v = {bit1}*v(vdd)
btrim0 trim0_s 0 v = {bit0}*v(vdd)
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo vcmx ibias clk
+ trim4 trim3 trim2 trim1 trim0 test_en test_side test_sel vtest mudth

.control
set num_threads=1
shell rm -f cm_samples.txt
save v(voutp) v(voutn) v(xdut.x_p) v(xdut.x_n)

* held samples 7 to 9 before the step and 11 to 13 after it, 90 ns into each hold
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let run = 0
while run < 3
  let code = codes[run]
  if code = 0
    alterparam bit4 = 0
    alterparam bit3 = 0
    alterparam bit2 = 0
    alterparam bit1 = 0
    alterparam bit0 = 0
  end
  if code = 16
    alterparam bit4 = 1
    alterparam bit3 = 0
    alterparam bit2 = 0
    alterparam bit1 = 0
    alterparam bit0 = 0
  end
  if code = 31
    alterparam bit4 = 1
    alterparam bit3 = 1
    alterparam bit2 = 1
    alterparam bit1 = 1
    alterparam bit0 = 1
  end
  reset
  * The figures rest on differences under a microvolt, so the step is held to 1 ns between clock
  * edges. Halving it from there moves them by under 1 % of their margins, and from 2 ns by more.
  tran 0.2n 2.8u 0 1n
  let vd_out = v(voutp) - v(voutn)
  let x_common = (v(xdut.x_p) + v(xdut.x_n))/2
  let k = 7
  while k < 14
    if k ne 10
      let read = 95.25n + k*200n + 90n
      let held = 1e9
      let x_held = 1e9
      meas tran held find vd_out at=$&read
      meas tran x_held find x_common at=$&read
      if held > 1e8 or x_held > 1e8
        echo "error: no held sample at $&read for code $&code"
        quit 1
      end
      echo "$&code $&k $&held $&x_held" >> cm_samples.txt
    end
    let k = k + 1
  end
  let run = run + 1
end
.endc
.include build/caparray_probe.inc
.end
