model parameters: test-mode follower of th_ota with side p under test, slope around x = vcmx
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 {vdd}
iibias vdd ibias 10u

* references through 100 ohm
vcmos vcmos 0 0.8
rcmo vcmos vcmo 100
vcmis vcmis 0 0.8
rcmi vcmis vcmi 100
vcmxs vcmxs 0 0.55
rcmx vcmxs vcmx 100

* tester ramp through 50 ohm: x_p goes from vcmx down to about 0.48 V, rests for 200 ns and rises
* at about 0.07 V/us to 0.62 V, crossing 0.525 V some 600 ns after the turn
vtests vtests 0 dc 0.8 pwl(0 0.8 300n 0.8 800n 0.65 1000n 0.65 3000n 0.95)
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
xota x_p x_n voutp voutn vctrl vbp vbpc vbnc vbn vdd 0 th_ota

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

* The control node is tied through 1 GH to the sensed common mode less the voltage that the
* converged refresh leaves on Cc, as in benches/blocks/ota_follower.sp.
bctl ctl0 0 v = (v(voutp)+v(voutn))/2 - v(vcmo) + v(vbref)
lctl vctrl ctl0 1e9

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1e-8 abstol=1e-13
save v(x_p) v(voutn)
tran 0.1n 3000n 0 2n
wrdata follower.txt v(x_p) v(voutn)
.endc
.end
