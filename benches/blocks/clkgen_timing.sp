clock generator phase timing

vdd vdd 0 {vdd}
vss vss 0 0

vclk clksrc 0 pulse(0 {vdd} 50n 0.5n 0.5n 99.5n 200n)
rclk clksrc clk 50
vtest_en test_en 0 0
vtest_side test_side 0 0
vtest_sel test_sel 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut clk test_en test_side test_sel trim4 trim3 trim2 trim1 trim0
+ phi1 s2_p s3_p s4_p sf_p t1_p t2_p t3_p tfol_p s2_n s3_n s4_n sf_n t1_n t2_n t3_n tfol_n
+ ph1 ph1b ph2 ph2b trimb4 trimb3 trimb2 trimb1 trimb0 vdd vss th_clkgen

* next stages: both bootstrapped switches and both switch cells, cmfb and trim gates estimated
vvin vin 0 0.8
xbootp vin bp_p phi1 vdd vss th_bootsw
xbootn vin bp_n phi1 vdd vss th_bootsw
vbp_p bp_p 0 0.8
vbp_n bp_n 0 0.8
vcmx vcmx 0 0.6
vcm vcm 0 0.8
xswitchp vcm vcmx vcm vcm vcmx vcm vcm vcm s2_p s3_p s4_p sf_p t1_p t2_p t3_p tfol_p vdd vss th_switches
xswitchn vcm vcmx vcm vcm vcmx vcm vcm vcm s2_n s3_n s4_n sf_n t1_n t2_n t3_n tfol_n vdd vss th_switches
xcph1 ph1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcph1b ph1b vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcph2 ph2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcph2b ph2b vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xctrimb0 trimb0 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xctrimb1 trimb1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xctrimb2 trimb2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xctrimb3 trimb3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xctrimb4 trimb4 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

.tran 0.01n 460n 0 0.02n

.control
set num_threads=1
save clk phi1 s2_p s2_n s3_p s3_n s4_p s4_n ph1 ph2 vdd
run
let half = v(vdd)[0] / 2
let missing = 0

* second period: track edge at 250 ns, hold edge at 350 ns
foreach name phi1 s2_p s2_n s3_p s3_n s4_p s4_n ph1 ph2
  let tf_$name = 0
  let tr_$name = 0
  meas tran tf_$name when v($name)=$&half fall=2
  meas tran tr_$name when v($name)=$&half rise=2
  if tf_$name = 0
    let missing = missing + 1
  end
  if tr_$name = 0
    let missing = missing + 1
  end
end
let tclk = 0
meas tran tclk when v(clk)=$&half fall=2
if tclk = 0
  let missing = missing + 1
end

* gaps between a phase falling and the next one rising, at both edges
let gaps = vector(10)
let gaps[0] = tr_s3_p - tf_phi1
let gaps[1] = tr_s3_n - tf_phi1
let gaps[2] = tr_s3_p - tf_s4_p
let gaps[3] = tr_s3_n - tf_s4_n
let gaps[4] = tr_ph2 - tf_ph1
let gaps[5] = tr_phi1 - tf_s3_p
let gaps[6] = tr_phi1 - tf_s3_n
let gaps[7] = tr_s4_p - tf_s3_p
let gaps[8] = tr_s4_n - tf_s3_n
let gaps[9] = tr_ph1 - tf_ph2
let gap_min = vecmin(gaps) * 1e9
let gap_max = vecmax(gaps) * 1e9
let phi2_delay = (tr_s3_p - tclk) * 1e9
if tr_s3_n > tr_s3_p
  let phi2_delay = (tr_s3_n - tclk) * 1e9
end
let lead = vector(4)
let lead[0] = tf_phi1 - tf_s2_p
let lead[1] = tf_phi1 - tf_s2_n
let lead[2] = tf_s4_p - tf_s2_p
let lead[3] = tf_s4_n - tf_s2_n
let phi1e_lead = vecmin(lead) * 1e9
if missing > 0
  echo "nonoverlap_min_ns = missing"
else
  echo "nonoverlap_min_ns = $&gap_min"
  echo "nonoverlap_max_ns = $&gap_max"
  echo "phi2_delay_ns = $&phi2_delay"
  echo "phi1e_lead_ns = $&phi1e_lead"
end
.endc
.end
