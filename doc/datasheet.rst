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

Trim
----

With code c, Cs_n = 0.985·Cf0 + c·LSB. Each bit is the difference of two rectangular units of the
main unit's length, so the LSB stays between 0.092 % and 0.095 % of Cf at every capacitance corner
(``caparray_lsb`` block bench, schematic) and reads 0.0907 % to 0.0930 % on the extracted array
(``signoff run signoff/th_caparray.toml``, tt, ss_cold and ff_hot). The tester sequence is described in ``tester.rst``, and the
drawn cells in ``layout.rst``.

Test mode
---------

In test mode every phase is held still. With side p under test, x_p floats, Tfol ties x_n to
``voutn`` so that ``voutn`` follows x_p, and the differential output moves by -2 x_p. ``test_sel``
selects whether ``vtest`` drives the bottom plate of Cs (T1, with T3 holding the outer plate of Cf at
``vcmo``) or the outer plate of Cf (T2, with S3 holding the bottom plate at ``vcmi``). Side n is
tested with p and n exchanged.

Figures
-------

The sign-off figures are in the README's results table, each with the run that made it.
