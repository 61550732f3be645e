model parameters: th_ota gain, input capacitance and differential loop at the held operating point
.include "@HEADER@"
.include "@NETLIST@"
.param ripple = 0 cm_step = 0
.include "@CIRCUIT@"

* x and the control node tied through 1 GH at dc to the levels of the rest run
vtie_xp tie_xp 0 dc @X_P@
rtie_xp tie_xp tie_xp_l 1m
ltie_xp tie_xp_l xp 1e9
vtie_xn tie_xn 0 dc @X_N@
rtie_xn tie_xn tie_xn_l 1m
ltie_xn tie_xn_l xn 1e9
bctl ctl0 0 v = (v(outp)+v(outn))/2 - v(vcmo) + v(vbref)
vtie_ctl tie_ctl ctl0 dc @CTL@
rtie_ctl tie_ctl tie_ctl_l 1m
ltie_ctl tie_ctl_l vctrl 1e9

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

op
let op_outp = v(outp)
let op_outn = v(outn)
print op_outp op_outn
let cs_bench = @c.xcsp.c1[capacitance]
let cf_bench = @c.xcfp.c1[capacitance]
let cp_bench = @cpp[capacitance]
print cs_bench cf_bench cp_bench

* differential injection at the break, voltage first
alter vbkp acmag = 1
alter vbkn acmag = 1
alter @vbkn[acphase] = 180
ac lin 1 10 10
let ota_gain = real(-(v(oyp)-v(oyn))/(v(xpo)-v(xno)))
print ota_gain
ac lin 1 1meg 1meg
let ota_cin = imag((i(vsxp)-i(vsxn))/(v(xpo)-v(xno)))/(2*pi*1e6)
print ota_cin

* loop gain by double injection, as benches/loopgain.inc
ac dec 40 1e4 1e10
set voltage_plot = $curplot
let tv_dm = -(v(oyp)-v(oyn))/(v(outp)-v(outn))
let beta = mag((v(xp)-v(xn))/(v(outp)-v(outn)))
alter vbkp acmag = 0
alter vbkn acmag = 0
alter ibkp acmag = 1
alter ibkn acmag = 1
alter @ibkn[acphase] = 180
ac dec 40 1e4 1e10
let ti_dm = -(i(vbkp)-i(vbkn))/(2 + i(vbkp)-i(vbkn))
let tvd = {$voltage_plot}.tv_dm
let loop_dm = (tvd*ti_dm - 1)/(tvd + ti_dm + 2)
let loop_mag = mag(loop_dm)
let loop_beta = {$voltage_plot}.beta
wrdata hold_loop.txt loop_mag loop_beta
.endc
.end
