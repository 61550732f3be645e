* trim bench circuit: the tester through d_cosim, then ripple on the supply and on both inputs
.include spice/mudth.spice

* 50 mVpp at 1 MHz on the supply and the input common mode from 14 us, and a 50 mV
* common-mode input step at 13 us
.param ripple_start=14u ripple_peak=25m cm_step_time=13u cm_step=50m
vsup vdd_dc 0 {vdd}
vsup_ripple vdd_pin vdd_dc sin(0 {ripple_peak} 1meg {ripple_start})
vsense vdd_pin vdd 0

vinp_src vinp_dc 0 pwl(0 {vcmi_level} {cm_step_time} {vcmi_level} {cm_step_time+1n} {vcmi_level+cm_step})
vinp_ripple vinp_s vinp_dc sin(0 {ripple_peak} 1meg {ripple_start})
vinn_src vinn_dc 0 pwl(0 {vcmi_level} {cm_step_time} {vcmi_level} {cm_step_time+1n} {vcmi_level+cm_step})
vinn_ripple vinn_s vinn_dc sin(0 {ripple_peak} 1meg {ripple_start})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.include benches/env.inc
.include benches/clock.inc
.include benches/trim_tester.inc

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo vcmx ibias clk
+ trim4 trim3 trim2 trim1 trim0 test_en test_side test_sel vtest mudth
