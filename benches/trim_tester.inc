* FGMT tester through d_cosim, bench ramp DAC on vtest and the output meter
* The tester is compiled by: iverilog -g2012 -o build/tester/mudth_tester.vvp tester/fgmt_calc.sv tester/mudth_tester.sv

.model tester_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/tester/mudth_tester.vvp"]
atester [d_restart d_meter19 d_meter18 d_meter17 d_meter16 d_meter15 d_meter14 d_meter13 d_meter12 d_meter11 d_meter10 d_meter9 d_meter8 d_meter7 d_meter6 d_meter5 d_meter4 d_meter3 d_meter2 d_meter1 d_meter0]
+ [d_strobe d_test_en d_test_side d_test_sel d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done d_fault d_status3 d_status2 d_status1 d_status0
+ d_dac16 d_dac15 d_dac14 d_dac13 d_dac12 d_dac11 d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] tester_cosim

* restart held low
.model tester_level adc_bridge(in_low=0.5 in_high=0.5)
arestart [0] [d_restart] tester_level

* test pins, 0/vdd with 0.5 ns edges through 50 ohm
.model tester_pin dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
apins [d_test_en d_test_side d_test_sel d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [test_en_drive test_side_drive test_sel_drive trim4_set trim3_set trim2_set trim1_set trim0_set] tester_pin
rtest_en test_en_drive test_en 50
rtest_side test_side_drive test_side 50
rtest_sel test_sel_drive test_sel 50

* The trim code is held by a register on the macro's own vdd, so the pins carry its ripple as the
* tie-offs of side p do. Two inverters on vdd stand in for the register's output stage.
.subckt trim_register_output in out vdd
xpa mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_register_output
xtrim4 trim4_set trim4_drive vdd trim_register_output
xtrim3 trim3_set trim3_drive vdd trim_register_output
xtrim2 trim2_set trim2_drive vdd trim_register_output
xtrim1 trim1_set trim1_drive vdd trim_register_output
xtrim0 trim0_set trim0_drive vdd trim_register_output
rtrim4 trim4_drive trim4 50
rtrim3 trim3_drive trim3 50
rtrim2 trim2_drive trim2 50
rtrim1 trim1_drive trim1 50
rtrim0 trim0_drive trim0 50

* flags for the bench, 0/1 V
.model tester_flag dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n)
aflags [d_done d_fault d_status3 d_status2 d_status1 d_status0] [tester_done tester_fault tester_status3 tester_status2 tester_status1 tester_status0] tester_flag

* ramp DAC, 17-bit two's complement of 12.5 uV around 0.8 V, through 100 ohm
* Every bit has the same edge, so a code step is a straight line from the old code to the new.
.model tester_dac_bit dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
adac [d_dac16 d_dac15 d_dac14 d_dac13 d_dac12 d_dac11 d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0]
+ [dac16 dac15 dac14 dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] tester_dac_bit
bdac vtest_dac 0 V = 0.8 + 12.5e-6*(-65536*V(dac16) + 32768*V(dac15) + 16384*V(dac14) + 8192*V(dac13)
+ + 4096*V(dac12) + 2048*V(dac11) + 1024*V(dac10) + 512*V(dac9) + 256*V(dac8) + 128*V(dac7) + 64*V(dac6)
+ + 32*V(dac5) + 16*V(dac4) + 8*V(dac3) + 4*V(dac2) + 2*V(dac1) + V(dac0))
rdac vtest_dac vtest 100

* The tester changes its outputs only at 0, 7, 11 and 15 ns past each 20 ns. This pulse puts a corner of
* the analog time axis at each, so a time step never reaches past an output of the tester, which the
* Icarus shim can't take back (it stops with "time reversal").
vtester_grid tester_grid 0 pulse(0 1 0 7n 4n 4n 20n)
rtester_grid tester_grid 0 1meg

* The meter reads the output that follows the floating node against vcmo (voutn while side p is under
* test, voutp while side n is), through a first-order anti-alias filter of 40 ns. The other output
* carries the output common mode, whose noise would add to a differential reading.
bmeter_in meter_in 0 V = V(test_side) > {vdd/2} ? V(voutp, vcmo) : V(voutn, vcmo)
rmeter_filter meter_in meter_filtered 40k
cmeter_filter meter_filtered 0 1p
bmeter_buffer meter_buffered 0 V = V(meter_filtered)

* meter's sample-and-hold, tracking while strobe is high (7 to 11 ns past each 20 ns): the held value is
* the filtered output where strobe falls, a corner of the analog time axis, and the bits stand still from
* there to the reading at 13 ns. 100 ohm on 1 pF settles within the 4 ns of tracking and takes about 6 %
* fewer time points in test mode than 1 ohm.
.model tester_strobe dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p)
astrobe [d_strobe] [strobe] tester_strobe
.model tester_track aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=100 log=TRUE)
atrack strobe meter_buffered meter_held tester_track
chold meter_held 0 1p

* meter of the held value, 20 bits of 2 uV, offset binary
.func meter_count(v) {max(0, min(1048575, floor(v/2e-6 + 524288.5)))}
* The bits swing 0.1 uV, under vntol, so a flip costs Newton no iteration. An accepted time point may
* then carry the bits of the time point before it, which is harmless here because the held value
* stands still for several time points before each reading.
.func meter_bit(v, k) {1e-7*(floor(meter_count(v)/pow(2, k)) - 2*floor(meter_count(v)/pow(2, k + 1)))}
bmeter19 meter19 0 V = meter_bit(V(meter_held), 19)
bmeter18 meter18 0 V = meter_bit(V(meter_held), 18)
bmeter17 meter17 0 V = meter_bit(V(meter_held), 17)
bmeter16 meter16 0 V = meter_bit(V(meter_held), 16)
bmeter15 meter15 0 V = meter_bit(V(meter_held), 15)
bmeter14 meter14 0 V = meter_bit(V(meter_held), 14)
bmeter13 meter13 0 V = meter_bit(V(meter_held), 13)
bmeter12 meter12 0 V = meter_bit(V(meter_held), 12)
bmeter11 meter11 0 V = meter_bit(V(meter_held), 11)
bmeter10 meter10 0 V = meter_bit(V(meter_held), 10)
bmeter9 meter9 0 V = meter_bit(V(meter_held), 9)
bmeter8 meter8 0 V = meter_bit(V(meter_held), 8)
bmeter7 meter7 0 V = meter_bit(V(meter_held), 7)
bmeter6 meter6 0 V = meter_bit(V(meter_held), 6)
bmeter5 meter5 0 V = meter_bit(V(meter_held), 5)
bmeter4 meter4 0 V = meter_bit(V(meter_held), 4)
bmeter3 meter3 0 V = meter_bit(V(meter_held), 3)
bmeter2 meter2 0 V = meter_bit(V(meter_held), 2)
bmeter1 meter1 0 V = meter_bit(V(meter_held), 1)
bmeter0 meter0 0 V = meter_bit(V(meter_held), 0)
.model tester_meter_bit adc_bridge(in_low=0.5e-7 in_high=0.5e-7 rise_delay=10p fall_delay=10p)
ameter [meter19 meter18 meter17 meter16 meter15 meter14 meter13 meter12 meter11 meter10 meter9 meter8 meter7 meter6 meter5 meter4 meter3 meter2 meter1 meter0]
+ [d_meter19 d_meter18 d_meter17 d_meter16 d_meter15 d_meter14 d_meter13 d_meter12 d_meter11 d_meter10 d_meter9 d_meter8 d_meter7 d_meter6 d_meter5 d_meter4 d_meter3 d_meter2 d_meter1 d_meter0] tester_meter_bit
