* th_ota with th_cmfb and th_bias in the hold network of benches/blocks/ota_gain.sp
* The including deck defines the parameters ripple (peak supply ripple) and cm_step (0 or 1), and
* the ties of x_p, x_n and vctrl.

* supply, with a 1 MHz ripple from 2000 ns
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 1meg 2000n)
iibias vdd ibias 10u

* references through 100 ohm
vcmos vcmos 0 0.8
rcmo vcmos vcmo 100
vcmis vcmis 0 0.8
rcmi vcmis vcmi 100
vcmxs vcmxs 0 0.55
rcmx vcmxs vcmx 100

* clocks through 50 ohm, period 200 ns, hold edge at 100 ns; the ninth hold starts at 1700 ns
* and lasts to the end, and the dc values give the hold state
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
* With cm_step = 1 both plates rise by 25 mV at 2000 ns. From 4400 ns every run steps them apart
* so that each output sits at vcmo +0.02, -0.02, +0.4, 0 and -0.4 V for 200 ns each.
vstep step 0 dc 0 pwl(0 0 4400n 0 4401n 0.02 4600n 0.02 4601n -0.02 4800n -0.02 4801n 0.4
+ 5000n 0.4 5001n 0 5200n 0 5201n -0.4)
vcms cms 0 dc 0 pwl(0 0 2000n 0 2001n 0.025)
bbpp bpp0 0 v = v(vcmi) - v(step) + {cm_step}*v(cms)
bbpn bpn0 0 v = v(vcmi) + v(step) + {cm_step}*v(cms)
rbpp bpp0 bpp 50
rbpn bpn0 bpn 50

* bias, common-mode feedback and amplifier, the inputs through sense sources and the outputs
* through the loop break (y = oyp, oyn to x = outp, outn)
xbias ibias vcmx vbp vbpc vbnc vbn vbref vdd 0 th_bias
xcmfb outp outn vcmo vbref vctrl ph1 ph1b ph2 ph2b vdd 0 th_cmfb
xota xpo xno oyp oyn vctrl vbp vbpc vbnc vbn vdd 0 th_ota
vsxp xp xpo 0
vsxn xn xno 0
vbkp oyp outp dc 0 ac 0
vbkn oyn outn dc 0 ac 0
ibkp 0 outp dc 0 ac 0
ibkn 0 outn dc 0 ac 0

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
