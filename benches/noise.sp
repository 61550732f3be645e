mudth noise: output noise in hold from .noise plus the sampled kT/C (an estimate)
.include spice/mudth.spice
.include benches/supply.inc
.include benches/env.inc
.include benches/normal_mode.inc
.include benches/clock.inc
vz_p ota_outp voutp 0
vz_n ota_outn voutn 0
* reference for .noise, which needs an input source with an ac value; only the output
* noise is used
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k
.include benches/bias_ties.inc

* hold, 90 ns after the tenth hold edge
.control
set num_threads=1
save v(x_p) v(x_n) v(vctrl) v(voutp) v(voutn)
tran 0.2n 2u 0 2n
set bias_tran = $curplot
set bias_state = hold
set bias_read = 1985n
set bias_tied = ( x_p x_n )
alter vclk dc = 0
.endc
.include benches/hold_bias.inc

.control
* klu breaks .noise in ngspice
option sparse
save all
noise v(voutp,voutn) vnoise_ref dec 20 1k 10g
setplot noise2
let held_uv = onoise_total*1e6

echo "$&onoise_total" > noise_held.txt
.endc
.include build/caparray_probe_core.inc
.end
