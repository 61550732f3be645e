mudth sfdr: 64 held samples of a 31/64 x 5 MHz full-scale tone
.include spice/mudth.spice
.include benches/supply.inc
.include benches/env.inc
.include benches/clock.inc
.include benches/normal_mode.inc

.param fin=2.421875meg amp=0.4
vinp_src vinp_s 0 sin({vcmi_level} {amp} {fin})
vinn_src vinn_s 0 sin({vcmi_level} {-amp} {fin})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo vcmx ibias clk
+ trim4 trim3 trim2 trim1 trim0 test_en test_side test_sel vtest mudth

.control
set num_threads=1
save v(voutp) v(voutn)
* The held samples of two runs differ by 11 to 14 uV rms at any step limit from 0.1 to 2 ns, which
* moves the figure by up to 0.22 dB at ss_hot. The 2 ns limit takes half the run time of 0.2 ns.
tran 0.2n 14.5u 0 2n
let vd_out = v(voutp) - v(voutn)

* samples 8 to 71, read 90 ns after each hold edge
shell rm -f held_samples.txt
let k = 8
while k < 72
  let read = 95.25n + k*200n + 90n
  let held = 1e9
  meas tran held find vd_out at=$&read
  if held > 1e8
    echo "error: no held sample at $&read"
    quit 1
  end
  echo "$&read $&held" >> held_samples.txt
  let k = k + 1
end
.endc
.end
