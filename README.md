# MUDTH

MUDTH is a differential bootstrapped track-and-hold hard macro for SKY130. It holds a 1.6 Vpp
differential input at 5 MS/s on a fully differential folded-cascode amplifier, with an output
common mode of 0.8 V. The ratio of each side's sampling capacitor Cs to its feedback capacitor Cf is
measured on the tester by the floating-gate measurement technique (FGMT) and trimmed by a static
five-bit code on side n, so that ripple on the supply and on the input common mode is rejected.

```
          phi1                 th_caparray                       th_ota
 vinp --[th_bootsw]-- bp_p --| Cs_p |-- x_p --+------------------ x_p     ota_outp --+-- voutp
                      S3 to vcmi   S2 to vcmx +--| Cf_p |-- f_p --[Sf]-----------------+   S4 to vcmo
 vinn --[th_bootsw]-- bp_n --| Cs_n |-- x_n --+------------------ x_n     ota_outn --+-- voutn
                      trim[4:0] on Cs_n       +--| Cf_n |-- f_n --[Sf]-----------------+
                                                     th_cmfb senses voutp and voutn, drives vctrl
 clk, test_en, test_side, test_sel --[th_clkgen]-- phases, test gating    ibias --[th_bias]-- bias lines
 vtest --[T1, T2, T3, Tfol in th_switches]-- test paths of the FGMT
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 8fe3795 with an empty
HOME, which runs `signoff run` on every configuration in `signoff/`. In the whole circuit
(`signoff/mudth.toml`) th_bootsw and th_caparray are simulated from their extracted layouts (Magic,
capacitance only), and th_clkgen, th_switches, th_ota, th_cmfb and th_bias from their schematics;
the source column calls this the extracted core. Rows marked model come from the real-number model
in Icarus, with parameters from block simulations of the same netlists at the same corner. Each
figure is the worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
125 C) and ff_hot (1.98 V, 125 C), and the trim rows run five mismatch draws at each corner. The
verdict of `signoff/mudth.toml` is `SIGNOFF OPEN`: the two items that fail stand in
`signoff/pending` with their recorded attempts (`doc/failures.rst`). `doc/datasheet.rst` gives every
row at every corner.

| Row | Limit | Worst figure | Where | Run | Source | Status |
|---|---|---|---|---|---|---|
| function_typical, held error | at most 8 mV | 1.79 mV | tt | func | extracted core | met |
| function, held error | at most 8 mV | 3.75 mV | ss_hot | func | extracted core | met |
| power, bench bias included | at most 2.2 mW | 1.182 mW | tt | func | extracted core | met |
| settling, 90 ns after the hold edge | at most 1 mV | 0.033 mV | ss_cold | settle | extracted core | met |
| sfdr, 2.42 MHz full scale | at least 66 dBc | 73.0 dBc | ss_hot | sfdr | extracted core | met |
| residual_mismatch after trim, noiseless | at most 0.1 % | 0.050 % | ss_hot, draw 2 | trim | extracted core | met |
| trim_noise_residual, with test-mode noise (own row, estimate) | at most 0.1 % | 0.090 % | ff_hot, 1 of 40 parts | trim_noise | model, extracted core noise | met |
| mid_code_mismatch (reported) | none | 0.048 % | ff_hot, draw 1 | trim | extracted core | stretch |
| rejection after trim, each path | at least 50 dB | 66.1 dB | tt, draw 5 | trim | extracted core | met |
| rejection_stretch | at least 60 dB | 66.1 dB | tt, draw 5 | trim | extracted core | stretch, met |
| noise in hold, 125 C (estimate) | at most 250 uV | 210 uV | ff_hot | noise | extracted core | met |
| dm_phase_margin, hold and test mode | at least 60 deg | 65.0 deg | tt, 125 C | stab | extracted core | met |
| cm_phase_margin, hold and test mode | at least 60 deg | 85.0 deg | ss_cold, 125 C | stab | extracted core | met |
| startup | at most 5 us | 3.70 us | ss_cold | startup | extracted core | met |
| model_agreement, both ripples | at most 3 dB | 1.28 dB (54.07 and 55.35 dB) | tt | model | model and extracted core | met |
| device_voltage (own row) | at most 1.98 V | 2.0715 V | ff_hot | stress | extracted core | open after four attempts |
| trim_floor (own row) | at most 2.5 uV | 0.012 uV | ss_cold, draw 5 | trim | extracted core | met |
| fgmt_error (own row) | within 0.03 % | -0.050 % | ss_hot, draw 2 | trim | extracted core | open, attempts recorded |
| startup_slow, 10 us ramp (own row) | at most 5 us | 0.113 us | ff_hot | startup_slow | extracted core | met |
| residual_side_p_high (own row) | at most 0.1 % | 0.049 % | ss_cold | trim_high | extracted core | met |
| residual_side_p_low (own row) | at most 0.1 % | 0.056 % | tt | trim_low | extracted core | met |
| cm_step_forced_codes (own row) | at most 2 fF | 0.49 fF | tt | cm_step | extracted core | met |
| cm_gain_prediction (own row) | at most 0.03 % | 0.011 % | tt | cm_step | extracted core | met |
| trim_lsb, mean trim step (own row) | at most 0.1 % | 0.0947 % | ff_hot | model_trim | model | met |
| trim_dnl, step departure (own row) | at most 0.5 LSB | 0.41 LSB | ff_hot | model_trim | model | met |
| tester_self_check (own row) | at most 3 of 63 | 0 | one part | selfcheck | model | met |
| model_trim_t2_open (own row) | 0 | 0 | one part | selfcheck | model | met |
| tester_reset_run (own row) | 0 unknown bits | 0 | Icarus | tester_reset | logic | met |

The residual row comes from noiseless transients, because ngspice's devices are silent in transient.
The bench `trim_noise` carries each corner's test-mode .noise into the tester's readings on 40 model
parts, and its row `trim_noise_residual` is an estimate from .noise (`doc/tester.rst`, Noise). The
tester reads the output that follows the floating node, through a 40 ns filter, and averages three
triangles a plate. On the differential output that it read before, the same bench refused 26 of 40
parts and left 1.20 % at tt (`doc/failures.rst`). The tester keeps a code unless a neighbour lowers the
predicted residual by more than 0.3 of a step, which keeps the noise from carrying a part across the
longest steps and leaves a noiseless part up to about 0.06 % off. The side p high and low rows read
0.049 % at ss_cold and 0.056 % at tt where the tester predicted 0.043 % and 0.034 % for the next code.

The rejection row judges three windows of each trim run, the common-mode ripple alone, both ripples
and the supply ripple alone. In the model bench the supply path alone reads 82.0 dB on the model
against 75.1 dB on the transistors, 6.9 dB apart, while the paths with the common-mode ripple agree
within 1.4 dB; the row judges both ripples together, the specification's figure.

The two drawn cells are signed off alone on their extracted layouts, with zero DRC errors in the
kit's KLayout deck and in Magic's rules and an LVS match (`signoff run signoff/th_bootsw.toml` and
`signoff run signoff/th_caparray.toml`, both `SIGNOFF PASS`). `doc/layout.rst` describes both cells,
`doc/crossings.rst` the crossing corners, `doc/blocks.rst` the block budgets (schematic), and
`doc/model.rst` the model with its records. Four planted faults are caught:
`tests/faults/tail_width.patch` fails settling, `tests/faults/caparray_trim_via.patch` fails LVS of
th_caparray, `tests/faults/trim_step_width.patch` fails trim_lsb on the model, and
`tests/faults/tester_code_sign.patch` fails tester_self_check.

The whole of `.ci/run` took 79.3 minutes on 8 cores and 572 minutes of processor time (user and
system), far over the aim of 30 minutes and 100 processor-minutes. The table gives the minutes of each
bench, summed over its runs from the times at which signoff wrote each run's command line and log
(`scripts/bench_times.py`); each run is one single-threaded ngspice, so its minutes stand for its
processor time. The trim runs cost most of it. Three triangles a plate against the test-mode noise
make a trim run's transient 29.4 µs, against 18.6 µs with one, and a trim that stops at its code
21.4 µs, against 10.6 µs. In test mode the clock's edges and the meter's sample-and-hold set most of
the time steps (`doc/failures.rst`, attempts at the trim bench's cost). The benches that did not change
(func, stab, sfdr, startup) took 1.4 to 1.6 times their minutes of the CI run of commit 3936b83; that
this machine runs slower than that one is a guess that no run here checked. The longest trim run took
22.4 minutes, and the trim benches and the model bench have a time-out of 60 minutes in place of
signoff's 30.

| Configuration | Bench | Runs | Minutes | Longest run |
|---|---|---|---|---|
| mudth | trim | 20 | 384.1 | 22.4 |
| mudth | trim_high | 4 | 42.6 | 11.5 |
| mudth | trim_low | 4 | 37.1 | 10.9 |
| mudth | stab | 12 | 20.4 | 2.2 |
| mudth | sfdr | 4 | 19.3 | 5.3 |
| mudth | model | 1 | 15.9 | 15.9 |
| mudth | trim_noise | 4 | 14.9 | 4.1 |
| mudth | startup_slow | 2 | 7.1 | 3.6 |
| mudth | startup | 4 | 6.8 | 1.9 |
| mudth | func | 4 | 5.9 | 1.9 |
| mudth | selfcheck | 1 | 3.1 | 3.1 |
| mudth | settle | 4 | 2.3 | 0.6 |
| mudth | cm_step | 1 | 2.1 | 2.1 |
| mudth | noise | 4 | 2.1 | 0.6 |
| mudth | model_trim | 4 | 1.5 | 0.4 |
| mudth | stress | 1 | 0.5 | 0.5 |
| th_caparray, th_bootsw, tester_reset | | 5 | under 0.1 | |
| all | | 79 | 565.9 | |

## Use

The two commands below build everything from source. The first runs the main job, the whole
circuit's functional bench at the typical corner, and prints its figures. The second runs the unit
tests and the sign-off.

```
make run
make check
```

`make check` needs the project's sign-off command, `signoff`, which is installed on the machine.
Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, which `.ci/run` prints with the processor time of each bench
(`scripts/bench_times.py`, from the times at which signoff wrote each run's command line and log).
`make blocks` runs the block benches of
`benches/blocks/` at every corner and keeps their output in `build/blocks/`. `make func-draws` fits
offset, gain error and aperture delay to the held samples of the functional bench over five mismatch
draws (seed 1) at tt and at ss_hot, and keeps the record in `build/func_draws/`. `make layout` builds
the drawn cells into `build/layout/`, and `make layout-png` redraws their picture in `doc/`.
`make schematics` types out the regular capacitor array again from `scripts/caparray_sizes.py`.
Every other schematic is edited in xschem.

The real-number model (`model/mudth_model.sv`, described in `doc/model.rst`) takes its parameters
from block simulations that `scripts/model_params.py` runs at one corner. `make model-params` runs
them at the four corners through the model's corner bench and keeps the parameter files in
`build/model/`. `make model-records` then runs the records that are too long for CI on the model
(the trim over 1000 mismatch draws a corner, SFDR from 4096 samples, and rejection against the code
and the ripple frequency), and `make plots` draws the datasheet's figures from them. The plots need
Matplotlib, which `.ci/run` does not install because CI draws no plot.

The tools are ngspice 45, xschem, Magic, Icarus Verilog, Python 3 with NumPy and pytest, and the
SKY130 PDK at `$PDK_ROOT`. The picture of a layout needs KLayout's Python module. `.ci/run`
installs pytest and NumPy where they are missing and fails when a tool is absent.

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `layout/` | Magic scripts of the drawn cells |
| `spice/mudth.spice` | hand-written top level over the leaf cells |
| `benches/` | sign-off benches (plain ngspice decks) and their includes |
| `benches/blocks/` | block benches with the plan's block budgets (`blocks.toml`) |
| `tester/` | FGMT tester sequence in SystemVerilog and its tests |
| `model/` | real-number model of the macro and its testbenches (trim, self-check, SFDR, ripple) |
| `scripts/` | measurements (FFT, ripple DFT, ratio, noise, device stress, model parameters) and generators |
| `tests/` | unit tests, test cases and planted faults |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, model, tester, layout, design review and design failures |
