mudth test_noise: noise at the meter's input in test mode, the output that follows each side under test against vcmo
.include spice/mudth.spice
.include benches/supply.inc
.include benches/env.inc
.include benches/clock.inc

* test pins as the tester drives them: side p entered at 2000 ns, side n at 2800 ns, each 4.5 ns
* after clk rises, with vtest at its idle level
vtest_en test_en_src 0 pwl(0 0 2000n 0 2000.5n {vdd} 2400n {vdd} 2400.5n 0 2800n 0 2800.5n {vdd})
rtest_en test_en_src test_en 50
vtest_side test_side_src 0 pwl(0 0 2600n 0 2600.5n {vdd})
rtest_side test_side_src test_side 50
rtest_sel test_sel 0 50
vtest_src vtest_s 0 {vcmi_level}
rvtest vtest_s vtest 100

* mid code
rtrim4 vdd trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

vz_p ota_outp voutp 0
vz_n ota_outn voutn 0
* reference for .noise, which needs an input source with an ac value; only the output noise is used
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k
.include benches/bias_ties.inc

* each test state read 185 ns after entry; clk is read high, where every phase is held anyway
.control
set num_threads=1
save v(x_p) v(x_n) v(vctrl) v(voutp) v(voutn)
tran 0.2n 3u 0 2n
set bias_tran = $curplot
let supply = @vsup[dc]

set bias_state = test_p
set bias_read = 2185n
set bias_tied = ( x_p )
alter vclk dc = {$bias_tran}.supply
alter vtest_en dc = {$bias_tran}.supply
alter vtest_side dc = 0
.endc
.include benches/hold_bias.inc

* klu breaks .noise in ngspice
.control
option sparse
save all
noise v(voutn, vcmo) vnoise_ref dec 20 10k 10g
let meter_noise_p_uv = onoise_total*1e6
print meter_noise_p_uv
setplot noise1
wrdata test_noise_p.txt onoise_spectrum

set bias_state = test_n
set bias_read = 2985n
set bias_tied = ( x_n )
alter vtest_side dc = {$bias_tran}.supply
.endc
.include benches/hold_bias.inc

.control
noise v(voutp, vcmo) vnoise_ref dec 20 10k 10g
let meter_noise_n_uv = onoise_total*1e6
print meter_noise_n_uv
setplot noise3
wrdata test_noise_n.txt onoise_spectrum
.endc
.include build/caparray_probe_core.inc
.end
