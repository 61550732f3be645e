start-up time of a stand-in whose held error falls from 50 mV to 1 mV at 3 us
* a constant 0.4 V differential input; the output carries the error on side p only
vinp vinp_s 0 1.0
vinn vinn_s 0 0.6
verror error 0 pwl(0 50m 3u 50m 3.001u 1m)
bout voutp 0 v=1.0 + v(error)
vout voutn 0 0.6
.control
set num_threads=1
tran 1n 6u
.endc
.include benches/startup_time.inc
.end
