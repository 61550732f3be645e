ota_follower: test-mode follower of th_ota with side p under test, differential slope over the x ramp
vdd vdd 0 {vdd}
vmota vdd vdda 0
iibias vdd ibias 10u

* references through 100 ohm
vcmos vcmos 0 0.8
rcmo vcmos vcmo 100
vcmis vcmis 0 0.8
rcmi vcmis vcmi 100
vcmxs vcmxs 0 0.55
rcmx vcmxs vcmx 100

* tester ramp through 50 ohm, moving x_p from vcmx to 0.41 V, up to 0.69 V and back
* the legs turn 40 mV outside the measured range and x moves at 0.06 V/us, so the test-mode
* common-mode loop has settled its 100 ns tail from the turn before x reaches 0.45 or 0.65 V
vtests vtests 0 dc 0.8 pwl(0 0.8 300n 0.8 1300n 0.5 1500n 0.5 6100n 1.1 6300n 1.1 10900n 0.5
+ 11000n 0.5)
rtest vtests vtest 50

* static switch drives of test mode through 50 ohm, S2_p opening at 100 ns
vhi hi 0 {vdd}
vs2p s2ps 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 100.5n 0)
rs2p s2ps s2_p 50
ron_p hi on_p 50
roff_p 0 off_p 50
ron_n hi on_n 50
roff_n 0 off_n 50

* cmfb phases held as in test mode
rph1 0 ph1 50
rph1b hi ph1b 50
rph2 hi ph2 50
rph2b 0 ph2b 50

* side p: T1 and T3 on; side n: S3, Sf and Tfol on
xswp bp_p x_p f_p voutp vcmx vcmi vcmo vtest
+ s2_p off_p off_p off_p on_p off_p on_p off_p vdd 0 th_switches
xswn bp_n x_n f_n voutn vcmx vcmi vcmo vtest
+ off_n on_n off_n on_n off_n off_n off_n on_n vdd 0 th_switches

* bias, common-mode feedback and amplifier
xbias ibias vcmx vbp vbpc vbnc vbn vbref vdd 0 th_bias
xcmfb voutp voutn vcmo vbref vctrl ph1 ph1b ph2 ph2b vdd 0 th_cmfb
xota x_p x_n voutp voutn vctrl vbp vbpc vbnc vbn vdda 0 th_ota

* hold network, Cs = Cf = 2 pF, Cp estimated, 1 pF standard load
xcsp x_p bp_p sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xcsn x_n bp_n sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xcfp x_p f_p sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xcfn x_n f_n sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
cpp x_p 0 0.3p
cpn x_n 0 0.3p
xclp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcln voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* estimated wire loads, as in the top level
cw_bp_p bp_p 0 15f
cw_bp_n bp_n 0 15f
cw_f_p f_p 0 5f
cw_f_n f_n 0 5f
cw_out_p voutp 0 20f
cw_out_n voutn 0 20f

* held control charge
* vctrl is tied through 1 GH to the sensed common mode less the voltage that the converged
* refresh leaves on Cc. A resistor tie would carry the node's leakage (60 pA at ss_hot) and
* shift the output common mode by 60 mV per Gohm, while the inductor sets the level exactly
* at dc and moves nothing in the transient.
bctl ctl0 0 v = (v(voutp)+v(voutn))/2 - v(vcmo) + v(vbref)
lctl vctrl ctl0 1e9

.control
set num_threads=1
option reltol=1e-5 vntol=1e-8 abstol=1e-13
save v(x_p) v(voutp) v(voutn) v(vdda) v(xota.tail) i(vmota)
tran 0.1n 11000n 0 2n

let vd = v(voutp)-v(voutn)
let vcm = (v(voutp)+v(voutn))/2
let tail_vsd = v(vdda)-v(xota.tail)

* output at nine levels of x_p on each leg, 25 mV apart
let vd_up = vector(9)
let vd_dn = vector(9)
let found = 0
let k = 0
foreach level 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650
  let t_up = 0
  let t_dn = 0
  meas tran t_up when v(x_p)=$level rise=1 from=1500n to=6100n
  meas tran t_dn when v(x_p)=$level fall=1 from=6300n to=10900n
  if t_up > 1500n
    if t_dn > 6300n
      let found = found + 1
    end
  end
  meas tran vd_at_up find vd at=t_up
  meas tran vd_at_dn find vd at=t_dn
  let vd_up[k] = vd_at_up
  let vd_dn[k] = vd_at_dn
  if k eq 0
    meas tran tail_vsd_low_x find tail_vsd at=t_up
    meas tran ota_current_low_x find i(vmota) at=t_up
    meas tran output_cm_low_x find vcm at=t_up
  end
  if k eq 8
    meas tran tail_vsd_high_x find tail_vsd at=t_up
    meas tran ota_current_high_x find i(vmota) at=t_up
  end
  let k = k + 1
end
echo "levels_found = $&found"
if found < 9
  echo "x_p missed a level of 0.45 to 0.65 V on a leg"
  quit 1
end

* slope of each 25 mV step, spread against the mean
let s_up = (vd_up[1,8] - vd_up[0,7])/0.025
let s_dn = (vd_dn[1,8] - vd_dn[0,7])/0.025
let change_up = 100*(vecmax(s_up) - vecmin(s_up))/abs(mean(s_up))
let change_dn = 100*(vecmax(s_dn) - vecmin(s_dn))/abs(mean(s_dn))
let follower_slope = mean(s_up)
let slope_low_x = s_up[0]
let slope_high_x = s_up[7]
let follower_slope_change_pct = change_up
if change_dn > change_up
  let follower_slope_change_pct = change_dn
end
let ota_current_change_ua = (ota_current_high_x - ota_current_low_x)*1e6
let output_cm_mv = output_cm_low_x*1000
echo "follower_slope = $&follower_slope"
echo "slope_low_x = $&slope_low_x"
echo "slope_high_x = $&slope_high_x"
echo "slope_change_up_pct = $&change_up"
echo "slope_change_down_pct = $&change_dn"
echo "follower_slope_change_pct = $&follower_slope_change_pct"
echo "tail_vsd_low_x = $&tail_vsd_low_x"
echo "tail_vsd_high_x = $&tail_vsd_high_x"
echo "ota_current_change_ua = $&ota_current_change_ua"
echo "output_cm_mv = $&output_cm_mv"
.endc
.end
