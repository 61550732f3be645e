mudth startup: supply ramp from zero, every capacitor discharged, clock running
.include spice/mudth.spice
.include benches/normal_mode.inc

* supply ramps over 1 us; references, bias, clock and input follow it
.param ramp=1u fin=312.5k amp=0.4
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
save v(voutp) v(voutn) v(vinp_s) v(vinn_s)
* The run ends after the fifth sample past the 5 us limit. Between clock edges the step is held
* to 2 ns, and the edges are breakpoints of the clock source.
tran 0.2n 6u 0 2n uic
.endc
.include benches/startup_time.inc
.end
