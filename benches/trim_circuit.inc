* trim bench circuit: the tester through d_cosim, then each ripple path in a window of its own
.include spice/mudth.spice

* After the trim, a 50 mV common-mode input step at cm_step_time, then 50 mVpp at 1 MHz on the
* input common mode from cm_ripple_start, on the supply as well from supply_ripple_start, and on the
* supply alone from cm_ripple_stop. Each window of held samples starts 1 us after the change before
* it (trim_control.inc).
.param ripple_peak=25m cm_step=50m
.param cm_step_time=21.4u cm_ripple_start=23.4u supply_ripple_start=25.4u cm_ripple_stop=27.4u
vsup vdd_dc 0 {vdd}
vsup_ripple vdd_pin vdd_dc sin(0 {ripple_peak} 1meg {supply_ripple_start})
vsense vdd_pin vdd 0

* the ripple stops after whole periods, where a second sine of opposite sign cancels it
vinp_src vinp_dc 0 pwl(0 {vcmi_level} {cm_step_time} {vcmi_level} {cm_step_time+1n} {vcmi_level+cm_step})
vinp_ripple vinp_on vinp_dc sin(0 {ripple_peak} 1meg {cm_ripple_start})
vinp_ripple_stop vinp_s vinp_on sin(0 {-ripple_peak} 1meg {cm_ripple_stop})
vinn_src vinn_dc 0 pwl(0 {vcmi_level} {cm_step_time} {vcmi_level} {cm_step_time+1n} {vcmi_level+cm_step})
vinn_ripple vinn_on vinn_dc sin(0 {ripple_peak} 1meg {cm_ripple_start})
vinn_ripple_stop vinn_s vinn_on sin(0 {-ripple_peak} 1meg {cm_ripple_stop})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.include benches/env.inc
.include benches/clock.inc
.include benches/trim_tester.inc

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo vcmx ibias clk
+ trim4 trim3 trim2 trim1 trim0 test_en test_side test_sel vtest mudth
