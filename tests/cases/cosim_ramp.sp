tester plumbing, ramp DAC straight into the meter

vdd vdd 0 {vdd}

.include ../../benches/trim_tester.inc

* with side p under test the meter reads voutn - vcmo, here vtest itself; side n's output stands still
vwire vtest voutn 0
vref voutp 0 0.8
vcmo vcmo 0 0

.control
set num_threads=1
tran 1n 10u
meas tran dac_start find v(vtest_dac) at=2.405u
meas tran dac_end find v(vtest_dac) at=2.645u
let dac_slope = (dac_end - dac_start)/0.24
meas tran fault_end find v(tester_fault) at=9.9u
meas tran done_end find v(tester_done) at=9.9u
meas tran trim4_end find v(trim4) at=9.9u
echo "dac_slope = $&dac_slope"
.endc
.end
