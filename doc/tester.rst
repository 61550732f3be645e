FGMT tester
===========

The trim procedure is the SystemVerilog module ``mudth_tester`` in ``tester/mudth_tester.sv``.
Its slope fit, drift subtraction, ratio error, code calculation and refusals are functions of the
package ``fgmt_calc`` in ``tester/fgmt_calc.sv``. The module drives the macro's test pins, a ramp DAC
on ``vtest`` and the trim code, and reads a meter of the macro's output. On transistors it runs inside
ngspice through d_cosim (``benches/trim_tester.inc``), and on the model it runs in Icarus with the
model bound to the same vector.

Sequence
--------

Each side is measured with test mode held. The tester first records the drift Sd with ``vtest`` still,
then ramps the bottom plate of Cs (S1, ``test_sel`` = 0) and the outer plate of Cf (S2, ``test_sel`` = 1).
Each plate is ramped as three triangles in a row (``Triangles``). A triangle goes up over 18 steps of
2000 DAC codes (0.5875 V to 1.0125 V, moving x by about 0.1 V each way) and back down over the same
codes, with the top and bottom codes held for two steps. The DAC steps every 20 ns and the meter is
read 2 ns before the next step, at the same place in every step.

The meter reads the output that follows the floating node against ``vcmo``: ``voutn`` while side p is
under test and ``voutp`` while side n is, so both sides rise on an up leg by about 0.47 of the ramp. The
other output carries the output common mode, which in test mode holds about 1 mV rms of the bias and
current-source noise, against about 0.12 mV rms on the follower's output (``test_noise`` below). The
meter's input passes a first-order filter of 40 ns and a sample-and-hold that the tester's ``strobe``
opens 6 ns before the reading and closes 2 ns before it. The filter passes every ramp alike and averages
the noise of the 20 ns between readings. The hold lets the meter pass on one instant of each step, and
without it the meter passed on the output of whichever time point came last. The first 3 readings of
every leg are left out while the follower and the filter catch up, and each leg is fitted by least
squares against the step index. A single reading that stands more than half a step from the leg's line,
and 2.5 times further than any other reading, is taken as a meter glitch and left out of a second fit
(``fgmt_calc::is_outlier``). The tester prints the number of readings left out as ``fgmt_dropped``.

The drift is read for 6 steps before the triangles and for 6 steps after them, and Sd is the mean of the
two fits. Sd is subtracted from each leg, and the plate's slope is half the difference of its mean up
and mean down legs. A drift that is present only while ``vtest`` moves, or that changes linearly in
time, adds the same amount to both legs and cancels, so the still drift itself drops out of the slope
and is kept for the checks on each leg. Sd also holds the last of the filter's settling after the
steps of ``vtest`` before each drift window, about 0.5 mV/µs in the model. With S1' and S2' formed this
way, the side's ratio error is e = 2(S1' - S2')/(S1' + S2').

The Cs triangles end at the bottom code, where ``test_sel`` is switched. Because bp and f move by the
same amount in opposite directions, x does not jump. Before the first Cs triangle ``vtest`` steps from
its idle level to the bottom code and rests there for 400 ns (``BottomNs``), so that the filter has
settled before the first reading of a ramp.

Every side is measured from track. The tester leaves test mode after each side, with ``vtest`` back
at the inputs' level (0.8 V), and stays in normal mode for at least ``ExitNs`` (380 ns, about two clock
periods). It raises ``test_en`` again only at ``StartNs`` plus a whole number of clock periods, where
the bench's clk is high. S2 then opens first, so x starts every measurement at vcmx and f at vcmo.
Switching sides inside test mode is avoided, because f would move from its own output to vcmo while x
is released, and Cf would carry about half of that step into x. At ss_cold the follower's gain depends
on x, so measurements taken at different levels of x disagree.

The tester measures side p and then side n at code 16, and writes c = 16 + round((e_p - e_n)/LSB) with
the nominal LSB of 0.0935 % of Cf. The code is written in normal mode, between two measurements, where
S2 resets x every track phase. Side n is then measured again at c, and the residual at c is
e_p - e_n(c). The code moves by one where the predicted residual of the neighbour is smaller than that
residual by more than 0.3 of the nominal step (``fgmt_calc::MoveMargin``). The prediction takes the step
measured between the two readings of side n when c lies at least 4 codes from 16
(``fgmt_calc::MeasuredCodes``), and the nominal step nearer to 16. At code 16 the residual takes the mean
of the two readings of side n. Each reading carries the test-mode noise, which on a step measured over
one or two codes weighs more than the spread of the steps between codes (0.0555 % to 0.1189 % of Cf on
the extracted array). Without the margin, the same part of the 40 in ``trim_noise`` (below) moved across
one of the longest steps at tt, ss_hot and ff_hot and was left 0.087 % to 0.090 % off, where the code
it came from left it within 0.03 %. The margin leaves a noiseless part up to about 0.06 % off where the
next code would leave less.

The step measured between code 16 and c must lie within 50 % of the nominal step, or within 1.5 nominal
steps over the codes measured where that is wider, and the residual read at c must be under 0.25 %, or
the part is refused (status 8). The wider window over one or two codes keeps the readings' noise from
refusing good parts, and still refuses a part whose bit 1 or higher does not act: a bit stuck at its
mid-code level moves the step by at least two nominal steps over one code and one over two. A stuck
bit 0 is not caught, and leaves a part up to about one step further off.

Every phase starts 15 ns past a multiple of 20 ns. On the bench the clock edges fall at 95 ns + k·100 ns
and the clock keeps running in test mode, so each reading is taken 2 ns before a DAC step, every fifth
one 2 ns before a clock edge, and every clock edge coincides with a DAC step. The Cf triangles of a side start a whole number of clock periods after its Cs
triangles (2600 ns), so the clock's feedthrough lands on the same readings of both plates and cancels
in e. A bench with another clock phase must shift ``StartNs`` to keep this alignment.

The times below are those of the default parameters. They count from a part that has been powered for
at least 5 µs, the limit of the row ``startup``, which reads 2.7 to 3.7 µs from a 1 µs supply ramp over
the four corners. The trim benches start from a settled operating point and enter test mode after
1.4 µs of normal operation, which lets the CMFB settle from the operating point, because it keeps its
last control charge through test mode (at ss_hot an entry at 200 ns left the output common mode near
1.07 V and one output at the rail). A sequence started sooner after the supply starts to rise needs
``StartNs`` raised to match. Entered 1.4 µs after a fast supply ramp, it finds the bias lines still
slewing and the follower off the floating node, and refuses a good part. A run at tt from a 10 ns
ramp, with the earlier meter on ``voutp - voutn``, read S1 = +1.85 V/µs and S2 = +8.4 V/µs where about
-1.07 V/µs each was right, and refused the part with status 3. Entered at 5 µs, the same run read e_p
within 0.0024 % of a run from the operating point.

A settling time of 240 ns comes before each drift window, 400 ns before the Cs triangles and 440 ns
before the Cf triangles, counted from the last change of the pins.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Phase
     - Pins
   * - 0 to 1400
     - normal operation
     - ``test_en`` = 0, code 16, ``vtest`` at 0.8 V
   * - 1400
     - test mode entered in track
     - ``test_en`` = 1, ``test_side`` = 0, ``test_sel`` = 0
   * - 1815 to 1935
     - side p drift before
     - ``vtest`` still
   * - 2335 to 4495
     - side p Cs triangles
     - ``test_sel`` = 0, ``vtest`` at the bottom code from 1935
   * - 4935 to 7095
     - side p Cf triangles
     - ``test_sel`` = 1 from 4495
   * - 7335 to 7455
     - side p drift after
     - ``vtest`` still, ``test_sel`` = 0
   * - 7455 to 8000
     - normal operation
     - ``test_en`` = 0, ``vtest`` at 0.8 V
   * - 8000 to 14055
     - side n at code 16, same phases
     - ``test_en`` = 1, ``test_side`` = 1
   * - 14055 to 14600
     - normal operation, first code written at 14055
     - ``test_en`` = 0
   * - 14600 to 20655
     - side n again at the first code
     - ``test_en`` = 1, ``test_side`` = 1
   * - 20655
     - final code written, test mode released
     - ``test_en`` = 0, ``done`` = 1

Every time is a module parameter (``StartNs``, ``ClockNs``, ``ExitNs``, ``EntryNs``, ``SwitchNs``, ``BottomNs``,
``SelectNs``, ``StepNs``, ``LeadNs``, ``TrackNs``, ``HoldNs``, ``DriftSteps``, ``RampSteps``, ``Triangles``,
``SkipSteps``, ``StepCodes``) and can be set at compile time, for example
``iverilog -Pmudth_tester.SwitchNs=200.0``. ``RampSteps`` is the length of one leg. ``Gain`` (0.47) is
the expected slope at the meter over the ramp slope, Cs/(Cs + Cf + Cp). With
``-Pmudth_tester.Trace=1`` every reading is printed as a ``fgmt_trace`` line with its phase, step
index, time and value.

Noise
-----

ngspice's devices are silent in transient, so the trim benches are noiseless. The bench ``trim_noise``
(``scripts/trim_noise.py``) carries the test-mode noise into the tester's readings. It runs
``benches/test_noise.sp`` on the transistors at the corner, which ties x of the side under test to its
transient level and runs .noise of the meter's input with each side under test. From that spectrum
``scripts/noise_record.py`` draws a record for each part and side, from 30.5 kHz up, at the model's time
step of 0.25 ns. The shipped sequence then trims 40 model parts in Icarus whose meter adds the record to
its input (20 parts with side p's Cs as drawn and 20 spread evenly over +-0.5 %). The bench prints the
worst and median ratio mismatch after trim over the parts that were trimmed (``residual_pct``), the
share of parts refused over all and over the 20 equal ones, and the spread of e_p - e_n over the equal
ones. Its figures are an estimate from .noise, and the row ``trim_noise_residual`` holds the worst to
0.1 %.

Restart
-------

While ``restart`` is high the tester holds every pin at its idle value (``test_en``, ``test_side``
and ``test_sel`` low, code 16, ``done`` and ``fault`` low, status 0 and DAC code 0) and abandons any
sequence in progress. When ``restart`` falls the sequence starts again from the beginning, and every
time in the table above counts from the fall instead of from the start of the run. A fall at a
whole number of clock periods therefore enters test mode where the bench's clk is high, as the run
from time zero does. A tester whose ``restart`` stays low runs the sequence once from time zero, and
every sequence that runs to its end prints its own lines. The trim benches hold ``restart`` low.

Refusals
--------

The tester writes no code unless every check passes. A refused part is left at code 16 with test
mode released, ``fault`` asserted and the reason on the status pins. Side n is measured again after
the first code is written, so a refusal at that point returns the code to 16.

.. list-table::
   :header-rows: 1

   * - Status
     - Name
     - Refused when
   * - 0
     - Ok
     - (trimmed)
   * - 1
     - NotANumber
     - a slope, drift or ratio error is not a finite number, or a fit has fewer than 2 readings
   * - 2
     - WrongSign
     - a corrected leg is zero or moves the wrong way (either side falls on the up leg)
   * - 3
     - Magnitude
     - a corrected leg is more than 30 % from its expected magnitude
   * - 4
     - RatioTooLarge
     - abs(e) is 2 % or more on either side
   * - 5
     - CodeRange
     - the first or the final code would need clamping to 0..31
   * - 6
     - StuckMeter
     - two successive readings on a leg are equal
   * - 7
     - UnknownMeter
     - a reading has an unknown bit
   * - 8
     - BadStep
     - the step measured on side n between code 16 and the first code is further from nominal than
       50 % of it, or than 1.5 nominal steps over the codes measured where that is more; or the
       residual read at the first code is 0.25 % or more

Pins
----

d_cosim takes one input and one output vector, so the module has the input ports ``restart`` and
``meter[19:0]`` and the output port ``pins[31:0]``. The input vector holds the input ports in their
order of declaration. The first node of each vector on the bench is its most significant bit.

.. list-table::
   :header-rows: 1

   * - Bits of the input vector
     - Signal
     - Meaning
   * - 20
     - ``restart``
     - idle pins while high, new sequence from its fall
   * - 19:0
     - ``meter[19:0]``
     - reading of the follower's output against ``vcmo``

.. list-table::
   :header-rows: 1

   * - Bits of ``pins``
     - Signal
     - Meaning
   * - 31
     - ``strobe``
     - the meter's sample-and-hold tracks while high
   * - 30
     - ``test_en``
     - test mode
   * - 29
     - ``test_side``
     - side under test, 0 is p
   * - 28
     - ``test_sel``
     - ramped plate, 0 is Cs
   * - 27:23
     - ``trim[4:0]``
     - code of Cs_n
   * - 22
     - ``done``
     - sequence finished
   * - 21
     - ``fault``
     - part refused
   * - 20:17
     - ``status[3:0]``
     - reason, as in the table above
   * - 16:0
     - ``dac[16:0]``
     - two's complement code of ``vtest`` around 0.8 V, 12.5 uV a code

``meter`` is offset binary, 2 uV a code, with code 524288 at 0 V. The DAC code is signed around the
idle level because d_cosim holds every output at zero through the operating point and until the
vector first changes. The tester changes the vector at time zero, so code 16 reaches the pins about
1.5 ns into the transient.

The tester prints its figures into the run's log as ``name = number`` lines: ``fgmt_sd_S`` (the mean
still drift), ``fgmt_s1_S`` and ``fgmt_s2_S`` (the triangle slopes S1' and S2') in V/us, and ``fgmt_e_S_pct``, for S of ``p``, ``n`` and ``trim``
(side n at the first code), then ``fgmt_first_code``, ``fgmt_step_pct`` (the step of the prediction),
``fgmt_status`` and, for a trimmed part, ``fgmt_code``.

Bench fragment
--------------

``benches/trim_tester.inc`` holds the d_cosim instance, its bridges, the DAC and the meter. It
expects ``.param vdd`` and the compiled tester in ``build/tester/mudth_tester.vvp``. The restart bit
comes from an adc_bridge on ground, so it stays low.

.. list-table::
   :header-rows: 1

   * - Node
     - Use
   * - ``test_en``, ``test_side``, ``test_sel``, ``trim4`` .. ``trim0``
     - macro pins, 0 or vdd with 0.5 ns edges through 50 Ω
   * - ``vtest``
     - macro pin, DAC output through 100 Ω
   * - ``voutp``, ``voutn``, ``vcmo``
     - meter input, no load: the follower's output less ``vcmo`` (``voutn`` while ``test_side`` is low),
       through 40 kΩ and 1 pF and a sample-and-hold (100 Ω on, 1 TΩ off, 1 pF) under ``strobe``
   * - ``tester_grid``
     - a pulse with a corner wherever the tester can change an output (0, 7, 11 and 15 ns past each
       20 ns), so that no time step passes one
   * - ``tester_done``, ``tester_fault``, ``tester_status3`` .. ``tester_status0``
     - flags for the bench, 0 or 1 V

The meter's bits are behavioural sources of 0.1 µV taken from the held node. Below vntol a flipping
bit costs Newton no iteration, and an accepted time point can carry the bits of the time point before
it. Without the hold a reading then took the output of whichever time point came last. With it the
held value stands still over the time points between the hold and the reading.

d_cosim with Icarus
-------------------

These facts come from ngspice's d_cosim code model and its Icarus shim (ngspice-45 on this machine).

- The model line is ``simulation="ivlng"`` with the compiled VVP file as ``sim_args``. ngspice lowers
  the case of that path, so signoff links a ``$ROOT`` path into the run folder.
- The top module needs a timescale. VVP runs on its own stack inside the ngspice process and advances
  to each accepted SPICE time point.
- Ports are taken inputs first, then outputs, each in declaration order, and a port's most
  significant bit is the first node of its group. The shim holds a port's value in one 32-bit word,
  so no port is wider than 32 bits.
- An output appears after the model's ``delay`` (1 ns by default). Where SPICE has already stepped
  past a new output, d_cosim shortens the step to take it.
- An output is sent only when the vector changes, and all its bits go together. Values set by a
  declaration alone never reach SPICE.
- ``$display`` writes into the ngspice log.

Tests
-----

The package and the sequence have their own testbench, which runs the sequence against a
charge-balance stand-in of the macro (``tester/tests/fgmt_plant.sv``):

.. code-block:: sh

   mkdir -p build/tester && iverilog -g2012 -Wall -o build/tester/fgmt_tb.vvp tester/fgmt_calc.sv \
     tester/mudth_tester.sv tester/tests/fgmt_plant.sv tester/tests/fgmt_tb.sv \
     && vvp -n build/tester/fgmt_tb.vvp

It ends with the line ``N passed, N failed`` and exits non-zero on a failure. It covers known ramps of
both signs, each slope's sign swapped, unequal slopes in both orders, drift subtraction, the code with
the step 12 % above and below nominal, and every refusal (zero slope or leg, wrong sign, magnitude, a
repeated reading, a value that is not a number, requests for codes -1 and 32). A drift seen only while
ramping, a drift that differs between the plates and a drift rising through the triangles must leave e
unchanged. In the stand-in the last is a drift rate that grows with the time the node has floated
(``DriftRise``), and the side's e must then stay within 0.002 % of its true value. Whole sequences
against the stand-in trim to their expected codes, and refused ones end with ``fault`` and no code
written. A reading with its 16 low bits lost in the Cf up leg of side n, or in the Cs up leg of side p
(``GlitchNs`` of the stand-in), must leave the code and e_p as they are without it, and must be the
one reading that the tester leaves out.

The planted fault ``tests/faults/tester_code_sign.patch`` reverses the sign of the first code in
``first_code``. With it applied to a copy of the tree, 17 of the 97 checks of this testbench fail
(side p 0.3 % large ends at code 14 in place of 19).

The reset run checks the tester's pins for unknown bits and its restart, again against the
stand-in (side p 0.3 % large, code 19):

.. code-block:: sh

   make tester-reset

It runs one whole sequence from time zero, raises ``restart`` after ``done`` and lets it fall 30 ns
past a clock period, raises it again 9105 ns after that fall (inside the Cs triangles of side n at
code 16), and lets it fall on a clock period for a second whole sequence. Every bit of ``pins`` is
checked for x and z at ``#0`` and at every change of ``pins``. From 1 ns after each rise of
``restart`` until its fall, ``pins`` must hold the idle values. The pin changes of the second
sequence and of the interrupted one must match those of the first in value and in time from their
own start, and the second sequence must end with the code and status of the first. Each sequence
must reach ``done`` within 110 clock periods (``BoundPeriods``) of its start. The run prints the lines
below and exits non-zero through ``$fatal`` on any failure. The sign-off row ``tester_reset_run``
(``signoff/mudth.toml``) requires ``unknown_bits`` = 0.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
     - Reading
   * - ``unknown_bits``
     - unknown bits of ``pins``, summed over every check
     - 0
   * - ``checks``
     - checks for unknown bits
     - 4698
   * - ``sequences``
     - sequences that reached ``done``
     - 2
   * - ``idle_errors``
     - readings of ``pins`` off the idle values while ``restart`` is high
     - 0
   * - ``timing_errors``
     - pin changes that differ from the first sequence
     - 0
   * - ``code``, ``status``
     - end of the first sequence
     - 19, 0
   * - ``code_after_restart``, ``status_after_restart``
     - end of the second sequence
     - 19, 0

``tests/cases/cosim_ramp.sp`` wires the DAC straight into the meter inside ngspice, with ``vcmo`` at 0 V
and ``voutp`` still. The DAC's ``dac_slope`` must read 1.25 V/us, and the tester's fitted slope
``fgmt_s1_p`` must equal it times the gain that the meter's 40 ns filter gives a triangle fitted as the
tester fits it (0.971, computed by the test from the staircase). ``fgmt_s2_p`` must equal ``fgmt_s1_p``.
