mudth settle: +FS sample held for 1 us after a -FS sample, the output stepping up from vcmo
.include spice/mudth.spice
.include benches/supply.inc
.include benches/env.inc
.include benches/normal_mode.inc

* ten clock periods, then clk stays low: the last hold starts at 1895 ns
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 94.5n 200n 10)
rclk clk_src clk 50

* 0 V until sample 7, -FS for sample 8 (hold edge 1695 ns), +FS for sample 9
* S4 parks the outputs at vcmo in the track phase before sample 9, so the amplifier steps from
* vcmo to +FS, not from -FS.
vinp_src vinp_s 0 pwl(0 0.8 1.6u 0.8 1.601u 0.4 1.8u 0.4 1.801u 1.2)
vinn_src vinn_s 0 pwl(0 0.8 1.6u 0.8 1.601u 1.2 1.8u 1.2 1.801u 0.4)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo vcmx ibias clk
+ trim4 trim3 trim2 trim1 trim0 test_en test_side test_sel vtest mudth

.control
set num_threads=1
save v(voutp) v(voutn)
* The 2 ns step limit takes about a quarter of the run time of 0.1 ns, and halving it moves
* error_mv by under 1 uV at ss_cold and ss_hot.
tran 0.1n 2.9u 0 2n
let vd_out = v(voutp) - v(voutn)

* held -FS sample, parked output, +FS sample early and late
let edge = 1895.25n
let previous = edge - 110n
let parked = edge - 5n
let read = edge + 90n
let final = edge + 990n
foreach level previous_v start_v early late
  let $level = 1e9
end
meas tran previous_v find vd_out at=previous
meas tran start_v find vd_out at=parked
meas tran early find vd_out at=read
meas tran late find vd_out at=final
foreach level previous_v start_v early late
  if $level > 1e8
    echo "error: no output level for $level"
    quit 1
  end
end

let error_mv = abs(early - late)*1e3
let step_v = late - start_v
print previous_v start_v error_mv step_v
.endc
.end
