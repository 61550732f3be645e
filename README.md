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

Figures on the schematic (every leaf cell as transistors, with estimated wire loads), worst over the
corners of each row, and the model is not built yet. Only th_bootsw is drawn so far. Its estimated
wire loads were removed from the schematic when it was drawn, after the run below, and its own
sign-off on the extracted netlist is described in `doc/layout.rst`.

Run: `signoff run signoff/mudth.toml` on the schematic, 22 minutes on 8 cores (156 core-minutes),
at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot
(1.98 V, 125 C). The trim rows run five mismatch seeds at each corner. Verdict: `SIGNOFF OPEN` once
every failing item is listed in `signoff/pending`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical, held error | at most 8 mV | 3.38 mV | tt | met |
| function, held error | at most 8 mV | 6.62 mV | ss_hot | met |
| power, bench bias included | at most 2.2 mW | 1.157 mW | tt | met |
| settling, 90 ns after the hold edge | at most 1 mV | 0.012 mV | ss_cold | met |
| sfdr, 2.42 MHz full scale | at least 66 dBc | 72.9 dBc | ss_hot | met |
| residual_mismatch after trim | at most 0.1 % | 0.064 % where trimmed | tt | open: the tester refuses at ss_cold |
| mid_code_mismatch (reported) | none | 0.040 % where trimmed | tt | stretch |
| rejection after trim | at least 50 dB | 45.3 dB | ss_hot | open |
| rejection_stretch | at least 60 dB | 45.3 dB | ss_hot | stretch |
| noise in hold, 125 C (estimate) | at most 250 uV | 213 uV | ff_hot | met |
| dm_phase_margin | at least 60 deg | 82.7 deg | ff_hot, -40 C | met |
| cm_phase_margin | at least 60 deg | 91.3 deg | ss_cold, -40 C | met |
| startup | at most 5 us | 1.50 us | tt | met |
| model_agreement | at most 3 dB | none | | open: no model yet |
| device_voltage (own row) | at most 1.98 V | 2.074 V | ff_hot | open after three attempts |
| trim_floor (own row) | at most 2.5 uV | 0.2 uV where trimmed | ss_hot | open: no value at ss_cold |
| residual_side_p_high (own row) | at most 0.1 % | 0.077 % (code 28) | tt | met |
| residual_side_p_low (own row) | at most 0.1 % | 0.015 % (code 3) | tt | met |

At tt the trim bench on transistors trims each seed at code 16 or 17 and reads a rejection of 60.5 to
70.6 dB with a floor under 0.07 uV. The planted fault `tests/faults/tail_width.patch` fails the
settling row. Run times of one bench at tt in that run, with the other benches sharing the cores:
func 98 s, settle 83 s, sfdr 295 s, trim 248 s, trim_high 255 s, trim_low 258 s, noise 40 s, stab 47 s
a temperature, startup 164 s, stress 73 s at ff_hot. The whole of `.ci/run` on a clean clone with an
empty HOME took 21.4 minutes on 8 cores (148 core-minutes) and gave the same figures.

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
listed in `signoff/pending`, which `.ci/run` prints. `make blocks` runs the block benches of
`benches/blocks/` at every corner and keeps their output in `build/blocks/`. `make layout` builds
the drawn cells into `build/layout/`, and `make layout-png` redraws their picture in `doc/`.
`make schematics` types out the regular capacitor array again from `scripts/caparray_sizes.py`.
Every other schematic is edited in xschem.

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
| `scripts/` | measurements (FFT, ripple DFT, ratio, noise, device stress) and generators |
| `tests/` | unit tests, test cases and planted faults |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, tester, layout, design review and design failures |
