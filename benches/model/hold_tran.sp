model parameters: th_ota in hold at rest, after a common-mode step and under supply ripple
.include "@HEADER@"
.include "@NETLIST@"
.param ripple = 0 cm_step = 0
.include "@CIRCUIT@"

* starting levels: x through 1 Gohm to vcmx, the control node through 1 Gohm to the sensed
* common mode less the voltage stored on Cc
rxp xp vcmx 1e9
rxn xn vcmx 1e9
bctl ctl0 0 v = (v(outp)+v(outn))/2 - v(vcmo) + v(vbref)
rctl vctrl ctl0 1e9

* Three runs on the same time steps, so that the rest run can be subtracted from the other two.
.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
option reltol=1e-6 vntol=1e-9 abstol=1e-14
save v(outp) v(outn) v(xp) v(xn) v(bpp) v(bpn) v(vctrl) v(vbref) v(vcmo) v(vdd)

tran 0.05n @STOP@ 0 0.5n
wrdata hold_rest.txt v(outp) v(outn) v(xp) v(xn) v(bpp) v(bpn) v(vctrl) v(vbref) v(vcmo) v(vdd)

alterparam cm_step = 1
reset
tran 0.05n @STOP@ 0 0.5n
wrdata hold_cm.txt v(outp) v(outn) v(xp) v(xn) v(bpp) v(bpn) v(vctrl) v(vbref) v(vcmo) v(vdd)

alterparam cm_step = 0
alterparam ripple = @RIPPLE@
reset
tran 0.05n @STOP@ 0 0.5n
wrdata hold_ripple.txt v(outp) v(outn) v(xp) v(xn) v(bpp) v(bpn) v(vctrl) v(vbref) v(vcmo) v(vdd)
.endc
.end
