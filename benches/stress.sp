mudth stress: device terminal voltages in normal operation and in test mode
.include spice/mudth.spice
.include benches/supply.inc
.include benches/env.inc
.include benches/clock.inc

* full-scale differential tone, as in the sfdr bench
.param fin=2.421875meg amp=0.4
vinp_src vinp_s 0 sin({vcmi_level} {amp} {fin})
vinn_src vinn_s 0 sin({vcmi_level} {-amp} {fin})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* mid code
rtrim4 vdd trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* normal operation to 1 us, then test mode with (test_side, test_sel) at 00, 01, 10, 11 for 300 ns each
* the clock keeps running in test mode, so the gating in th_clkgen sees its edges
.param tt0=1u tseg=300n tedge=0.5n
vten test_en_src 0 pwl(0 0 {tt0} 0 {tt0+tedge} {vdd})
rten test_en_src test_en 1k
vtside test_side_src 0 pwl(0 0 {tt0+2*tseg} 0 {tt0+2*tseg+tedge} {vdd})
rtside test_side_src test_side 1k
vtsel test_sel_src 0 pwl(0 0 {tt0+tseg} 0 {tt0+tseg+tedge} {vdd}
+ {tt0+2*tseg} {vdd} {tt0+2*tseg+tedge} 0 {tt0+3*tseg} 0 {tt0+3*tseg+tedge} {vdd})
rtsel test_sel_src test_sel 1k

* vtest sits at vcmi in normal operation, then ramps 0.6 to 1.0 V in every test segment
.param vlow=0.6 vhigh=1.0 treturn=10n
vtest_drive vtest_src 0 pwl(0 {vcmi_level} {tt0} {vcmi_level} {tt0+treturn} {vlow} {tt0+tseg} {vhigh}
+ {tt0+tseg+treturn} {vlow} {tt0+2*tseg} {vhigh} {tt0+2*tseg+treturn} {vlow} {tt0+3*tseg} {vhigh}
+ {tt0+3*tseg+treturn} {vlow} {tt0+4*tseg} {vhigh})
rvtest vtest_src vtest 100

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo vcmx ibias clk
+ trim4 trim3 trim2 trim1 trim0 test_en test_side test_sel vtest mudth

* device nodes, written by device_stress.py list
.include build/stress_save.inc

.control
set num_threads=1
* The step is held to 2 ns between edges. The largest device voltages come at the clock and test
* pin edges, where the pins' breakpoints and the fast inner transitions keep the steps short, and
* halving the limit moves max_device_v by under 1 mV.
tran 0.1n 2.2u 0 2n

* seven digits instead of signoff's ten keep the node file small
set numdgt=7
set wr_singlescale
set wr_vecnames
wrdata stress_nodes.txt all
.endc
.end
