clock generator test-mode decode

vdd vdd 0 {vdd}
vss vss 0 0

vclk clksrc 0 pulse(0 {vdd} 50n 0.5n 0.5n 99.5n 200n)
rclk clksrc clk 50

* test_en, test_side and test_sel count from 0 to 7, one step per 400 ns, with a new trim code each step
vtest_en test_en 0 pwl(0 0 1625n 0 1626n {vdd})
vtest_side test_side 0 pwl(0 0 825n 0 826n {vdd} 1625n {vdd} 1626n 0 2425n 0 2426n {vdd})
vtest_sel test_sel 0 pwl(0 0 425n 0 426n {vdd} 825n {vdd} 826n 0 1225n 0 1226n {vdd} 1625n {vdd}
+ 1626n 0 2025n 0 2026n {vdd} 2425n {vdd} 2426n 0 2825n 0 2826n {vdd})
vtrim4 trim4 0 pwl(0 0 1625n 0 1626n {vdd})
vtrim3 trim3 0 pwl(0 0 425n 0 426n {vdd} 1625n {vdd} 1626n 0 2825n 0 2826n {vdd})
vtrim2 trim2 0 pwl(0 {vdd} 425n {vdd} 426n 0 1225n 0 1226n {vdd} 1625n {vdd} 1626n 0 2025n 0
+ 2026n {vdd} 2825n {vdd} 2826n 0)
vtrim1 trim1 0 pwl(0 0 825n 0 826n {vdd} 1625n {vdd} 1626n 0 2425n 0 2426n {vdd})
vtrim0 trim0 0 pwl(0 {vdd} 425n {vdd} 426n 0 825n 0 826n {vdd} 1225n {vdd} 1226n 0 1625n 0 1626n
+ {vdd} 2025n {vdd} 2026n 0 2425n 0 2426n {vdd} 2825n {vdd} 2826n 0)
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

.tran 0.1n 3250n 0 0.5n

.control
set num_threads=1
run
let high = v(vdd)[0]
let errors = 0
let missing = 0
let step = 0
while step < 8
  let en = floor(step / 4)
  let side = floor(step / 2) - 2 * en
  let sel = step - 2 * floor(step / 2)
  let code = 5 + 3 * step - 32 * floor((5 + 3 * step) / 32)
  let under_p = en * (1 - side)
  let under_n = en * side

  * expected levels in track (clk high) and in hold
  foreach instant 0 1
    let track = 1 - $instant
    let e_phi1 = track * (1 - en)
    let e_s2_p = e_phi1
    let e_s2_n = e_phi1
    let e_s4_p = e_phi1
    let e_s4_n = e_phi1
    let e_ph1 = e_phi1
    let e_ph1b = 1 - e_ph1
    let e_ph2 = (1 - track) * (1 - en) + en
    let e_ph2b = 1 - e_ph2
    let e_s3_p = (1 - track) * (1 - en) + en * (1 - under_p * (1 - sel))
    let e_s3_n = (1 - track) * (1 - en) + en * (1 - under_n * (1 - sel))
    let e_sf_p = ((1 - track) * (1 - en) + en) * (1 - under_p)
    let e_sf_n = ((1 - track) * (1 - en) + en) * (1 - under_n)
    let e_t1_p = under_p * (1 - sel)
    let e_t1_n = under_n * (1 - sel)
    let e_t2_p = under_p * sel
    let e_t2_n = under_n * sel
    let e_t3_p = e_phi1 + e_t1_p
    let e_t3_n = e_phi1 + e_t1_n
    let e_tfol_p = under_n
    let e_tfol_n = under_p
    let e_trimb4 = 1 - floor(code / 16) + 2 * floor(code / 32)
    let e_trimb3 = 1 - floor(code / 8) + 2 * floor(code / 16)
    let e_trimb2 = 1 - floor(code / 4) + 2 * floor(code / 8)
    let e_trimb1 = 1 - floor(code / 2) + 2 * floor(code / 4)
    let e_trimb0 = 1 - code + 2 * floor(code / 2)
    let t = 300e-9 + 400e-9 * step + 100e-9 * $instant
    foreach name phi1 s2_p s3_p s4_p sf_p t1_p t2_p t3_p tfol_p s2_n s3_n s4_n sf_n t1_n t2_n t3_n tfol_n ph1 ph1b ph2 ph2b trimb4 trimb3 trimb2 trimb1 trimb0
      let level = -1
      meas tran level find v($name) at=$&t
      if level = -1
        let missing = missing + 1
      end
      if abs(level - e_$name * high) > 0.1 * high
        let errors = errors + 1
        echo "step $&step instant $instant: $name at $&level"
      end
    end
  end
  let step = step + 1
end
if missing > 0
  echo "mode_errors = missing"
else
  echo "mode_errors = $&errors"
end
.endc
.end
