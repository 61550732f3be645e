ota_cmdm: common-mode-to-differential gain of th_ota in hold, from a common-mode step of x
vdd vdd 0 {vdd}
iibias vdd ibias 10u

* references through 100 ohm
vcmos vcmos 0 0.8
rcmo vcmos vcmo 100
vcmis vcmis 0 0.8
rcmi vcmis vcmi 100
vcmxs vcmxs 0 0.55
rcmx vcmxs vcmx 100

* clocks through 50 ohm, period 200 ns, hold edge at 100 ns; the ninth hold (from 1700 ns)
* lasts 1.1 us
vs2 s2s 0 dc 0 pwl(0n {vdd} 100n {vdd} 100.5n 0 200.5n 0 201n {vdd} 300n {vdd} 300.5n 0 400.5n 0 401n {vdd}
+ 500n {vdd} 500.5n 0 600.5n 0 601n {vdd} 700n {vdd} 700.5n 0 800.5n 0 801n {vdd} 900n {vdd}
+ 900.5n 0 1000.5n 0 1001n {vdd} 1100n {vdd} 1100.5n 0 1200.5n 0 1201n {vdd} 1300n {vdd}
+ 1300.5n 0 1400.5n 0 1401n {vdd} 1500n {vdd} 1500.5n 0 1600.5n 0 1601n {vdd} 1700n {vdd}
+ 1700.5n 0)
vs4 s4s 0 dc 0 pwl(0n {vdd} 101n {vdd} 101.5n 0 200.5n 0 201n {vdd} 301n {vdd} 301.5n 0 400.5n 0 401n {vdd}
+ 501n {vdd} 501.5n 0 600.5n 0 601n {vdd} 701n {vdd} 701.5n 0 800.5n 0 801n {vdd} 901n {vdd}
+ 901.5n 0 1000.5n 0 1001n {vdd} 1101n {vdd} 1101.5n 0 1200.5n 0 1201n {vdd} 1301n {vdd}
+ 1301.5n 0 1400.5n 0 1401n {vdd} 1501n {vdd} 1501.5n 0 1600.5n 0 1601n {vdd} 1701n {vdd}
+ 1701.5n 0)
bs4b s4bs 0 v = {vdd} - v(s4s)
vph1 ph1s 0 dc 0 pwl(0n {vdd} 100n {vdd} 100.5n 0 201n 0 201.5n {vdd} 300n {vdd} 300.5n 0 401n 0 401.5n {vdd}
+ 500n {vdd} 500.5n 0 601n 0 601.5n {vdd} 700n {vdd} 700.5n 0 801n 0 801.5n {vdd} 900n {vdd}
+ 900.5n 0 1001n 0 1001.5n {vdd} 1100n {vdd} 1100.5n 0 1201n 0 1201.5n {vdd} 1300n {vdd}
+ 1300.5n 0 1401n 0 1401.5n {vdd} 1500n {vdd} 1500.5n 0 1601n 0 1601.5n {vdd} 1700n {vdd}
+ 1700.5n 0)
bph1b ph1bs 0 v = {vdd} - v(ph1s)
vph2 ph2s 0 dc {vdd} pwl(0n 0 102n 0 102.5n {vdd} 199.5n {vdd} 200n 0 302n 0 302.5n {vdd} 399.5n {vdd} 400n 0
+ 502n 0 502.5n {vdd} 599.5n {vdd} 600n 0 702n 0 702.5n {vdd} 799.5n {vdd} 800n 0 902n 0
+ 902.5n {vdd} 999.5n {vdd} 1000n 0 1102n 0 1102.5n {vdd} 1199.5n {vdd} 1200n 0 1302n 0
+ 1302.5n {vdd} 1399.5n {vdd} 1400n 0 1502n 0 1502.5n {vdd} 1599.5n {vdd} 1600n 0 1702n 0
+ 1702.5n {vdd})
bph2b ph2bs 0 v = {vdd} - v(ph2s)
rs2 s2s s2 50
rs4 s4s s4 50
rs4b s4bs s4b 50
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph2 ph2s ph2 50
rph2b ph2bs ph2b 50

* bottom plates at vcmi
* In the ninth hold both plates step up by 25 mV at 2000 ns, which moves both x by about 11 mV,
* as 25 mV of input common-mode ripple does through k. The transient runs twice on the same
* mismatch draw, without the step and with it, and the difference removes the hold drift.
.param cm_step = 0
vcms cms 0 dc 0 pwl(0 0 2000n 0 2001n 0.025)
bbpp bpp0 0 v = v(vcmi) + {cm_step}*v(cms)
bbpn bpn0 0 v = v(vcmi) + {cm_step}*v(cms)
rbpp bpp0 bpp 50
rbpn bpn0 bpn 50

* bias, common-mode feedback and amplifier
xbias ibias vcmx vbp vbpc vbnc vbn vbref vdd 0 th_bias
xcmfb outp outn vcmo vbref vctrl ph1 ph1b ph2 ph2b vdd 0 th_cmfb
xota xp xn outp outn vctrl vbp vbpc vbnc vbn vdd 0 th_ota

* hold network, Cs = Cf = 2 pF, Cp estimated, 1 pF standard load
xcsp xp bpp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xcsn xn bpn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xcfp xp outp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xcfn xn outn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
cpp xp 0 0.3p
cpn xn 0 0.3p
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* bench reset switches for track (x to vcmx, output to vcmo)
xs2p xp s2 vcmx 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
xs2n xn s2 vcmx 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
xs4pn outp s4 vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.04 nrs=0.04 sa=0 sb=0 sd=0 mult=1 m=1
xs4pp outp s4b vcmo vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.02 nrs=0.02 sa=0 sb=0 sd=0 mult=1 m=1
xs4nn outn s4 vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.04 nrs=0.04 sa=0 sb=0 sd=0 mult=1 m=1
xs4np outn s4b vcmo vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.02 nrs=0.02 sa=0 sb=0 sd=0 mult=1 m=1

* starting levels: x through 1 Gohm to vcmx, the control node through 1 Gohm to the sensed
* common mode less the voltage stored on Cc
rxp xp vcmx 1e9
rxn xn vcmx 1e9
bctl ctl0 0 v = (v(outp)+v(outn))/2 - v(vcmo) + v(vbref)
rctl vctrl ctl0 1e9

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9 abstol=1e-14
save v(xp) v(xn) v(outp) v(outn)

* hold drift, without the step
tran 0.05n 2600n 0 0.5n
let vid = v(xp)-v(xn)
let xcm = (v(xp)+v(xn))/2
let vd = v(outp)-v(outn)

* a failed measure keeps the value it had, so each one starts at 1e9
let vid_b = 1e9
let vid_c = 1e9
let vid_d = 1e9
let xcm_b = 1e9
let xcm_d = 1e9
let vd_b = 1e9
let vd_d = 1e9
meas tran vid_b find vid at=1995n
meas tran vid_c find vid at=2395n
meas tran vid_d find vid at=2595n
meas tran xcm_b find xcm at=1995n
meas tran xcm_d find xcm at=2595n
meas tran vd_b find vd at=1995n
meas tran vd_d find vd at=2595n
let lost = vid_b + vid_c + vid_d + xcm_b + xcm_d + vd_b + vd_d
if lost > 1e8
  echo "a hold-drift measure found nothing"
  quit 1
end
let hold_drift_uv = abs(vid_d - vid_b)*1e6
echo "hold_drift_uv = $&hold_drift_uv"

* with the step
alterparam cm_step = 1
reset
tran 0.05n 2600n 0 0.5n
let vid = v(xp)-v(xn)
let xcm = (v(xp)+v(xn))/2
let vd = v(outp)-v(outn)

let vid_b = 1e9
let vid_c = 1e9
let vid_d = 1e9
let xcm_b = 1e9
let xcm_d = 1e9
let vd_b = 1e9
let vd_d = 1e9
meas tran vid_b find vid at=1995n
meas tran vid_c find vid at=2395n
meas tran vid_d find vid at=2595n
meas tran xcm_b find xcm at=1995n
meas tran xcm_d find xcm at=2595n
meas tran vd_b find vd at=1995n
meas tran vd_d find vd at=2595n
let lost = vid_b + vid_c + vid_d + xcm_b + xcm_d + vd_b + vd_d
if lost > 1e8
  echo "a common-mode step measure found nothing"
  quit 1
end

* change of the differential input, less the drift without the step, over the step of x
let dx_cm_mv = ((xcm_d - xcm_b) - (tran1.xcm_d - tran1.xcm_b))*1000
let dvid_uv = ((vid_d - vid_b) - (tran1.vid_d - tran1.vid_b))*1e6
let settle_uv = abs((vid_d - vid_c) - (tran1.vid_d - tran1.vid_c))*1e6
let same_start_uv = abs(vid_b - tran1.vid_b)*1e6
let dvd_uv = ((vd_d - vd_b) - (tran1.vd_d - tran1.vd_b))*1e6
let x_hold = xcm_b
let g_cd = abs(dvid_uv)/abs(dx_cm_mv)/1000
echo "x_hold = $&x_hold"
echo "same_start_uv = $&same_start_uv"
echo "dx_cm_mv = $&dx_cm_mv"
echo "dvid_uv = $&dvid_uv"
echo "dvd_uv = $&dvd_uv"
echo "settle_uv = $&settle_uv"
echo "g_cd = $&g_cd"
.endc
.end
