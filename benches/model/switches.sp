model parameters: th_switches on-resistance, capacitance at x, S2 charge and test-mode leakage
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 {vdd}
vss vss 0 0

* references
vcmx vcmx 0 0.55
vcmi vcmi 0 0.8
vcmo vcmo 0 0.8
vtest vtest 0 0.8

* on-resistance: one instance per switch with only that switch on, 1 mV across it
vs2_level s2_level 0 0.55
vs2_force s2_x s2_level 1m
xs2 s2_level s2_x s2_level s2_level s2_level s2_level s2_level s2_level
+ vdd vss vss vss vss vss vss vss vdd vss th_switches
vs3_level s3_level 0 0.8
vs3_force s3_bp s3_level 1m
xs3 s3_bp s3_level s3_level s3_level s3_level s3_level s3_level s3_level
+ vss vdd vss vss vss vss vss vss vdd vss th_switches
vsf_level sf_level 0 0.8
vsf_force sf_f sf_level 1m
xsf sf_level sf_level sf_f sf_level sf_level sf_level sf_level sf_level
+ vss vss vss vdd vss vss vss vss vdd vss th_switches

* capacitance at x in hold: S3 and Sf on, S2, Tfol and the test switches off
vcx_x cx_x 0 dc 0.55 ac 1
vcx_out cx_out 0 0.8
xcx vcmi cx_x cx_f cx_out vcmx vcmi vcmo vtest
+ vss vdd vss vdd vss vss vss vss vdd vss th_switches

* S2 opening onto the hold network, its gate falling in 0.5 ns through 50 ohm at 20 ns
vq_gate q_gate_src 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rq_gate q_gate_src q_gate 50
vq_cmx q_cmx_src 0 0.55
rq_cmx q_cmx_src q_cmx 100
vq_out q_out 0 0.8
xq vcmi q_x q_f q_out q_cmx vcmi vcmo vtest
+ q_gate vdd vss vdd vss vss vss vss vdd vss th_switches
xq_cs q_x vcmi sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xq_cf q_x q_f sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* test mode on the side under test: T1 and T3 on, x forced, the output moving against x
vlk_x lk_x_src 0 0.55
vlk_sense lk_x_src lk_x 0
vlk_out lk_out 0 1.05
xlk lk_bp lk_x lk_f lk_out vcmx vcmi vcmo vtest
+ vss vss vss vss vdd vss vdd vss vdd vss th_switches

.control
set num_threads=1
set numdgt=15

op
let ron_s2 = 1m/abs(i(vs2_force))
let ron_s3 = 1m/abs(i(vs3_force))
let ron_sf = 1m/abs(i(vsf_force))
print ron_s2 ron_s3 ron_sf

ac lin 1 1meg 1meg
let cp_switch_x = -imag(vcx_x#branch)/(2*pi*1e6)
print cp_switch_x

* leakage at 21 levels of x from 0.45 to 0.65 V, named in millivolts
foreach level 450 460 470 480 490 500 510 520 530 540 550 560 570 580 590 600 610 620 630 640 650
  let x_level = $level/1000
  let out_level = 1.6 - x_level
  alter vlk_x dc = x_level
  alter vlk_out dc = out_level
  op
  let leak_$level = -i(vlk_sense)
  print leak_$level
end

tran 0.01n 40n 0 0.05n
meas tran q_x_before find v(q_x) at=19.5n
meas tran q_x_after find v(q_x) at=40n
let q_dv = q_x_after - q_x_before
let q_cap = @c.xq_cs.c1[capacitance] + @c.xq_cf.c1[capacitance]
print q_dv q_cap
.endc
.end
