MUDTH datasheet
===============

MUDTH is a differential track-and-hold for SKY130 that samples a 1.6 Vpp differential input at
5 MS/s and holds it on a fully differential folded-cascode amplifier. Each side's sampling capacitor
Cs (2 pF) is sampled on its bottom plate by a bootstrapped NMOS switch and passes its charge onto a
feedback capacitor Cf (2 pF) in hold. Side n's Cs is drawn 1.5 % small and carries five binary trim
units, and side p has the same array tied to code 16. The tester measures both ratios with the
floating-gate measurement technique and writes the code that makes them equal, which turns the
input common-mode and supply ripple into the smallest differential error.

Operation
---------

The sample clock ``clk`` is high in track. At its falling edge (the hold edge) S2 opens first and
defines the sampling instant, then the bootstrapped switches and the output reset S4 open, and S3
ties the bottom plates to ``vcmi`` within 3 ns. The differential output is valid in hold and
returns to ``vcmo`` in track. Every timed figure counts from the hold edge at the pin.

The summing nodes sit at ``vcmx`` = 0.55 V, which suits the amplifier's PMOS input pair. S2 and the
follower switch Tfol are low-threshold NMOS at that level, and S3, S4, Sf and the test switches are
static low-threshold transmission gates, so no gate drive outside the bootstrapped switches is boosted
above the supply.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``vinp``, ``vinn``
     - input
     - 1.6 Vpp differential, common mode ``vcmi``
   * - ``voutp``, ``voutn``
     - output
     - held output, common mode 0.8 V, valid in hold
   * - ``vcmi``
     - reference
     - input common mode and hold level of the bottom plates, 0.8 V
   * - ``vcmo``
     - reference
     - output common mode, 0.8 V
   * - ``vcmx``
     - reference
     - amplifier input common mode, 0.55 V
   * - ``ibias``
     - input
     - 10 µA sourced into the pin (an NMOS diode to ``vss``)
   * - ``clk``
     - input
     - 5 MS/s sample clock, high in track
   * - ``trim4`` .. ``trim0``
     - input
     - static trim code of Cs_n, 16 at mid code
   * - ``test_en``, ``test_side``, ``test_sel``
     - input
     - test mode, side under test (0 is p), ramped plate (0 is Cs)
   * - ``vtest``
     - input
     - tester ramp

The standard load is 1 pF of ``cap_mim_m3_1`` on each output. The benches drive the inputs from 50 Ω
per side, ``clk`` with 0.5 ns edges through 50 Ω and the references through 100 Ω.

Block diagram
-------------

::

            phi1                 th_caparray                       th_ota
   vinp --[th_bootsw]-- bp_p --| Cs_p |-- x_p --+------------------ x_p     ota_outp --+-- voutp
                        S3 to vcmi   S2 to vcmx +--| Cf_p |-- f_p --[Sf]-----------------+   S4 to vcmo
   vinn --[th_bootsw]-- bp_n --| Cs_n |-- x_n --+------------------ x_n     ota_outn --+-- voutn
                        trim[4:0] on Cs_n       +--| Cf_n |-- f_n --[Sf]-----------------+
                                                       th_cmfb senses voutp and voutn, drives vctrl
   clk, test_en, test_side, test_sel --[th_clkgen]-- phases, test gating    ibias --[th_bias]-- bias lines
   vtest --[T1, T2, T3, Tfol in th_switches]-- test paths of the FGMT

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply ``vdd``
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 125 C
   * - sample rate
     - 5 MS/s, ``clk`` high in track for half the period
   * - input
     - 1.6 Vpp differential around ``vcmi`` = 0.8 V
   * - references
     - ``vcmi`` = ``vcmo`` = 0.8 V, ``vcmx`` = 0.55 V, driven through 100 Ω on the benches
   * - bias
     - 10 µA into ``ibias``
   * - load
     - 1 pF of ``cap_mim_m3_1`` on each output

Trim
----

With code c, Cs_n = 0.985·Cf0 + c·LSB. Each bit is the difference of two rectangular units of the
main unit's length, so the LSB stays between 0.092 % and 0.095 % of Cf at every capacitance corner
(``caparray_lsb`` block bench, schematic). On the extracted array the mean step over the code range is
0.0926 % to 0.0947 %, and the largest departure of a single step from the mean is 0.364 of it at tt,
0.322 at ss_cold and ss_hot and 0.414 at ff_hot (``trim_lsb`` and ``trim_dnl``, model on the extracted
array, ``signoff sim signoff/mudth.toml model_trim`` at the four corners). Single steps run from
0.0555 % to 0.1189 % of Cf, and the shortest is the carry from code 15 to 16. A bit's step depends on the
state of its neighbouring bits, because neighbouring trim plates couple. From code 0, bit 0 adds
1.568 fF at tt (0.83 of the mean step), and 2.22 fF while bit 1 is set. Each pair of neighbouring bits
that are both set adds 0.648 to 0.865 fF more (``layout.rst``). ``signoff run signoff/th_caparray.toml``
reads 0.0912 % to 0.0936 % for the step that it measures.

The trim code is static. It must be driven from a register on the macro's own ``vdd``, because the
trim gates couple that supply into x, and a code driven from another supply would add its ripple.

Test mode
---------

In test mode every phase is held still. With side p under test, x_p floats, Tfol ties x_n to
``voutn`` so that ``voutn`` follows x_p, and ``voutp`` carries the output common mode. ``test_sel``
selects whether ``vtest`` drives the bottom plate of Cs (T1, with T3 holding the outer plate of Cf at
``vcmo``) or the outer plate of Cf (T2, with S3 holding the bottom plate at ``vcmi``). Side n is
tested with p and n exchanged.

The tester reads the output that follows x, against ``vcmo``. The free output holds the common-mode
loop's error, which in test mode carries the bias and current-source noise. At tt ``voutp - voutn``
carries 1.01 mV rms from 30 kHz to 2 GHz and ``voutn - vcmo`` 0.12 mV rms (.noise in
``benches/test_noise.sp`` on the extracted core, as the bench ``trim_noise`` printed them at commits
061ce04 and 8fe3795).

Test-mode sequence
------------------

The tester (``tester/mudth_tester.sv``, described in ``tester.rst``) measures each side's ratio with
the floating-gate measurement technique and writes the code. A tester that follows this sequence on
other equipment must keep its rules:

#. Run in normal mode for at least 5 µs after the supply starts to rise, so the bias and the
   common-mode feedback have settled. The row ``startup`` reads 2.7 to 3.7 µs from a 1 µs supply ramp
   over the four corners, against its limit of 5 µs.
#. Raise ``test_en`` only while ``clk`` is high, with ``vtest`` at 0.8 V and ``test_sel`` low.
   ``test_side`` selects the side (0 is p) and must not change inside test mode.
#. Read the output that follows x (``voutn`` while side p is under test) against ``vcmo``, through a
   first-order filter of 40 ns, and hold it 4 ns before each step of ``vtest``.
#. Hold ``vtest`` still for 6 steps of 20 ns and fit the drift Sd.
#. Step ``vtest`` to 0.5875 V and wait 400 ns. Ramp it up and back down over 18 steps of 25 mV each
   (0.5875 to 1.0125 V, x about 0.1 V either way), three times, and fit each leg. This is S1, the slope
   of the Cs plate.
#. Set ``test_sel`` high at the bottom of the ramp and repeat the three triangles 2600 ns after the first
   began. This is S2, the slope of the Cf plate. Hold ``vtest`` still again and fit the drift once more.
#. Leave test mode with ``vtest`` back at 0.8 V, and stay in normal mode for at least 380 ns before
   the next side.
#. With S1' and S2' the mean slopes less the mean drift, e = 2(S1' - S2')/(S1' + S2') for each side.
   Side p is measured, then side n at code 16, and c = 16 + round((e_p - e_n)/0.0935 %) is written.
   Side n is measured again at c, and the code moves by one where the predicted residual is smaller by
   more than 0.3 of a step. The prediction takes the step measured on side n where c lies 4 or more
   codes from 16, and the nominal step nearer to 16.

The part is refused and no code is written when a corrected leg has the wrong sign or is more than
30 % from its expected magnitude, when abs(e) reaches 2 % on either side, when the code would need
clamping, when the meter repeats a reading on a ramp, when the residual read at c is 0.25 % or more, or
when the step measured between the two readings of side n is further from the nominal step than 50 %
of it, or than 1.5 nominal steps over the codes between them where that is more. One reading of a leg
that stands far off the leg's line is left out of its fit as a meter glitch. ``tester.rst`` lists the
status codes.

Results
-------

The rejection after trim is measured on held samples in three windows of one ripple period, each
starting 1 µs after the change before it: 50 mVpp at 1 MHz on the input common mode alone, on the
supply as well, and on the supply alone. The row ``rejection`` judges all three, and the floor is the
same DFT over a ripple-free window after a 50 mV common-mode step. The table gives the worst figure of each row at each corner from one run of ``.ci/run`` on a clean
clone of commit 8fe3795 (``signoff run signoff/mudth.toml``), in the unit of its limit. The source column says what was
simulated. ``extracted core`` is the whole circuit in ngspice with th_bootsw and th_caparray from their
extracted layouts (Magic, capacitance only) and th_clkgen, th_switches, th_ota, th_cmfb and th_bias
from their schematics. ``model`` is the real-number model in Icarus with parameters from block
simulations at the same corner, on the same netlists. The trim rows run five mismatch draws at each
corner, and the phase margins are taken at -40, 27 and 125 C at each corner. The table is typed out by
``scripts/results_table.py`` from the run's folder. A cell reads not run at a corner where
``signoff/mudth.toml`` does not run its row. A row listed in ``signoff/pending`` says pending in its
note, and so does each of its cells that has no value. Any other cell without a value stops the script
with an error, as does a printed figure that is not a number.

.. include:: results.rst

The two drawn cells are signed off alone on their extracted layouts (``signoff/th_bootsw.toml`` and
``signoff/th_caparray.toml``), with zero DRC errors and an LVS match.

Held error terms
----------------

The held error of the functional bench (``func``) is split into offset, gain error and aperture delay
by a least-squares fit over its 16 samples of a 312.5 kHz sine of 1.6 Vpp differential, with
held = offset + (1 + gain error)·vin(t - delay). Here t is the middle of the clock's falling edge
(95.25 ns + k·200 ns on the bench), vin is the differential input at the source, and held is the
differential output read 90 ns later. A positive delay means that the held output equals the input
from that long before t. The residual is the largest error that the fit leaves. The bench writes its
samples to ``held_samples.txt`` in its run folder, and ``scripts/func_fit.py`` makes the fit.

``make func-draws`` runs the bench at tt and at ss_hot, each with the nominal draw and five mismatch
draws (``signoff sim`` with seed 1, draws 10001 to 10005), and keeps the records and the fits in
``build/func_draws/``. The table gives the range over the five draws from one run at commit 5a9c24d.
The figures come from transistor-level simulation of the whole circuit in ngspice, with th_bootsw and
th_caparray from their extracted layouts (Magic, capacitance only) and th_clkgen, th_switches,
th_ota, th_cmfb and th_bias from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Gain error (%)
     - Aperture delay (ns)
     - Residual (mV)
     - Held error over the draws (mV)
     - Held error, nominal draw (mV)
   * - tt
     - -3.57 to 3.35
     - -0.223 to -0.137
     - 0.564 to 0.575
     - 0.097 to 0.116
     - 2.05 to 5.41
     - 1.56
   * - ss_hot
     - -3.49 to 3.44
     - -0.409 to -0.354
     - 1.305 to 1.326
     - 0.218 to 0.259
     - 3.86 to 7.27
     - 3.55

On the nominal draw the offset is under 0.01 mV, and the fit gives -0.161 % and 0.568 ns at tt and
-0.368 % and 1.313 ns at ss_hot. The gain error is negative (the held output is smaller than the
input) in every draw, and gain error and delay move little between draws, so the spread of the held
error follows the offset. The function rows judge the nominal draw only. The largest held error over
these draws, 7.27 mV at ss_hot, is 0.73 mV under their limit of 8 mV.

Model records
-------------

The records below are too long for CI and run on the model with the parameters that the model bench
makes at each corner (``make model-records``, results in ``model.rst``).

.. image:: model_transfer.png

.. image:: model_spectrum.png

.. image:: model_rejection.png

.. image:: model_residual.png

The layouts of the two drawn cells are in ``layout.rst``.

.. image:: th_caparray_layout.png

.. image:: th_bootsw_layout.png
