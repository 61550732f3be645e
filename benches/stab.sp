mudth stab: differential and common-mode loop gain in hold and in test mode with each side under test
.include spice/mudth.spice
.include benches/supply.inc
.include benches/env.inc
.include benches/clock.inc

* test pins as the tester drives them
* Side p is entered at 2000 ns and side n at 3200 ns, each 4.5 ns after clk rises, with 500 ns of
* normal operation between them. On each side vtest steps from its idle level to the bottom code of
* the ramp, test_sel swaps the plates there, and vtest steps to the top code, so x visits both ends
* of the ramp with the outer plate of Cf driven.
vtest_en test_en_src 0 pwl(0 0 2000n 0 2000.5n {vdd} 2700n {vdd} 2700.5n 0 3200n 0 3200.5n {vdd})
rtest_en test_en_src test_en 50
vtest_side test_side_src 0 pwl(0 0 3200n 0 3200.5n {vdd})
rtest_side test_side_src test_side 50
vtest_sel test_sel_src 0 pwl(0 0 2200n 0 2200.5n {vdd} 2700n {vdd} 2700.5n 0 3400n 0 3400.5n {vdd})
rtest_sel test_sel_src test_sel 50
* 0.6140625 and 0.9859375 V are the tester's bottom and top codes.
vtest_src vtest_s 0 pwl(0 {vcmi_level} 2100n {vcmi_level} 2101n 0.6140625 2500n 0.6140625 2501n 0.9859375
+ 2700n 0.9859375 2701n {vcmi_level} 3300n {vcmi_level} 3301n 0.6140625 3700n 0.6140625 3701n 0.9859375)
rvtest vtest_s vtest 100

* mid code
rtrim4 vdd trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* loop break between the ota outputs and the output nodes
vz_p ota_outp voutp dc 0 ac 0
vz_n ota_outn voutn dc 0 ac 0
iz_p 0 voutp dc 0 ac 0
iz_n 0 voutn dc 0 ac 0

.include benches/bias_ties.inc

* One transient visits every state, and each test state is read 185 or 285 ns after its last pin
* change. Each operating point takes the dc levels of its state's pins. clk is read high in test
* mode, where every phase is held anyway.
* The 2 ns step limit halves the run time against 0.2 ns and moves no margin by more than 0.01 degree.
.control
set num_threads=1
save v(x_p) v(x_n) v(vctrl) v(voutp) v(voutn)
tran 0.2n 3.9u 0 2n
set bias_tran = $curplot
let supply = @vsup[dc]
let idle = @vrefi[dc]

* hold, 90 ns after the last hold edge
set bias_state = hold
set loop_state = hold
set bias_read = 1985n
set bias_tied = ( x_p x_n )
alter vclk dc = 0
alter vtest_en dc = 0
alter vtest_side dc = 0
alter vtest_sel dc = 0
alter vtest_src dc = {$bias_tran}.idle
.endc
.include benches/hold_bias.inc
.include benches/loopgain.inc

* side p at the bottom of the ramp, x_n following through Tfol
.control
set bias_state = test_p_low
set loop_state = test_p_low
set bias_read = 2485n
set bias_tied = ( x_p )
alter vclk dc = {$bias_tran}.supply
alter vtest_en dc = {$bias_tran}.supply
alter vtest_sel dc = {$bias_tran}.supply
alter vtest_src dc = 0.6140625
.endc
.include benches/hold_bias.inc
.include benches/loopgain.inc

* side p at the top of the ramp
.control
set bias_state = test_p_high
set loop_state = test_p_high
set bias_read = 2685n
alter vtest_src dc = 0.9859375
.endc
.include benches/hold_bias.inc
.include benches/loopgain.inc

* side n at the bottom of the ramp, x_p following through Tfol
.control
set bias_state = test_n_low
set loop_state = test_n_low
set bias_read = 3685n
set bias_tied = ( x_n )
alter vtest_side dc = {$bias_tran}.supply
alter vtest_src dc = 0.6140625
.endc
.include benches/hold_bias.inc
.include benches/loopgain.inc

* side n at the top of the ramp
.control
set bias_state = test_n_high
set loop_state = test_n_high
set bias_read = 3885n
alter vtest_src dc = 0.9859375
.endc
.include benches/hold_bias.inc
.include benches/loopgain.inc

* lowest margins of the five states
.control
let dm_pm_deg = {$loop_worst_dm}.dm_pm_deg
let cm_pm_deg = {$loop_worst_cm}.cm_pm_deg
print dm_pm_deg cm_pm_deg
echo "dm_pm_deg is set by the $loop_worst_dm_state state, cm_pm_deg by the $loop_worst_cm_state state"
.endc
.end
