Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan. Each case below is a fault they showed by working a concrete case. The table gives
the fix that the plan now carries and the test or run that covers it in this project. A run
named here is a bench of ``signoff/mudth.toml`` at the corners of its row unless stated
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Unselected trim units sat on x_n only, so an input common-mode step gave 0.66 % of
       the step differentially (43.6 dB of rejection) after an exact ratio trim.
     - serious
     - Both sides carry identical trim arrays with side p tied to code 16, and a parked unit
       has both plates on its own x.
     - ``trim.rejection_db`` at four corners over five seeds; ``caparray_lsb.fixed_diff_ff`` (``make blocks``) for the fixed capacitance at x_p and x_n. ``cm_step.fixed_diff_ff`` and ``cm_step.prediction_error_pct``, the common-mode step at forced codes 0, 16 and 31 at tt.
   * - DR-2
     - Reading the residual from a common-mode step gives (1 - k)ΔR - kΔP, not ΔR.
     - serious
     - ``residual_pct`` is ΔR formed from the run's capacitor values.
     - ``scripts/trim_figures.py`` and its tests, in which Cs_p drawn 0.20 % and 0.5 % large must read 0.20 % and 0.5 %; ``trim.residual_pct`` over seeds. The trim bench prints the common-mode step's gain apart, as ``cm_gain_pct``.
   * - DR-3
     - Four third-order terms at -76 dBc each sum to -64 dBc, short of 66 dBc.
     - serious
     - Each term is held under -80 dBc.
     - ``sfdr.sfdr_dbc`` at every corner; ``bootsw_hd3`` at ss_hot and ``ota_gain`` at ss_cold (``make blocks``).
   * - DR-4
     - Small trim units grow with the capacitance corner, so the LSB exceeds 0.1 %.
     - serious
     - Each bit is the difference of two units of the main unit's length, and the tester
       re-measures side n at the written code and steps by one where that helps.
     - ``caparray_lsb.lsb_pct`` at every capacitance corner (``make blocks``); the tester's testbench with the step 12 % above and below nominal; the trim bench prints the measured step as ``fgmt_step_pct``.
   * - DR-5
     - Switches at vcmx and near 0.8 V have no overdrive at ss_cold and 1.62 V.
     - serious
     - Changed in the design: the summing nodes sit at vcmx = 0.55 V, so S2 and Tfol are low-threshold NMOS with a plain vdd gate, and S3, S4, Sf and the test switches are static low-threshold transmission gates. No gate outside th_bootsw is boosted.
     - ``switches_ron`` at ss_cold (``make blocks``); func, settle and trim at ss_cold in the sign-off run. The blocks' shortest benches at the crossing corners are in ``crossings.rst``.
   * - DR-6
     - In hold, x and the CMFB control node touch only capacitors, so .op sets them by
       gmin and leakage.
     - serious
     - stab and noise tie them through 1 GH to the transient's hold levels and stop when
       the operating point is more than 5 mV off.
     - ``benches/hold_bias.inc`` in stab and noise prints both levels and stops the run above 5 mV (``op_error_mv``); ``ota_loop.dc_path_shift_deg`` doubles the inductors.
   * - DR-7
     - A 25 µV bench floor hides the rejection after trim.
     - serious
     - The floor is the same DFT over a ripple-free window of equal length and must be under
       2.5 µV.
     - the row ``trim_floor`` (``trim.floor_uv`` at most 2.5 µV) beside ``trim.rejection_db``. Halving the time step has not been tried yet.
   * - DR-8
     - A stuck meter or an open switch gives e = 2 and a clamped code, and a NaN still
       becomes a code.
     - moderate
     - The tester writes no code unless the slopes have the expected sign and magnitude,
       abs(e) is under 2 % and the code needs no clamping.
     - the tester's testbench (zero slope, each sign swapped, a repeated reading, a NaN, codes -1 and 32, T2 held open on its charge-balance stand-in). On the model, ``selfcheck.t2_open_written`` (row ``model_trim_t2_open``), with a stuck meter and a zero slope in ``selfcheck.failures``.
   * - DR-9
     - The CPU budget left out several runs.
     - moderate
     - Test mode holds every phase, the trim transient stays under 20 µs, and the whole
       run is held under 200 core-minutes.
     - the per-run times of the sign-off run in the README's results section.

Second review
-------------

A second reading of the plan and the specification raised three more cases. The first is fixed by
rows of the project's own configuration, the second waits for the model, and the third is measured
by a bench whose row is not met yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - With identical arrays on both sides most mismatch seeds stay at code 16, so dead or
       swapped trim bits would still pass the residual and rejection rows.
     - serious
     - Transistor trims with side p's Cs scaled by 1.012 and 0.988 in the bench, held to the
       same 0.1 % limit.
     - rows ``residual_side_p_high`` and ``residual_side_p_low`` (benches ``trim_high`` and
       ``trim_low``) at every corner
   * - R2-2
     - At tt with no mismatch both sides are identical, so the transistors' and the model's
       rejections are both near their floors and a 3 dB comparison says nothing.
     - serious
     - The model bench gives both the same fixed imbalance in Cs/Cf, Cp and the amplifier,
       for a rejection near 55 dB, and fails when either figure is near its floor.
     - ``model.agreement_db`` at tt, with both rejections near 55 dB and their floors under 0.02 µV
   * - R2-3
     - Only th_bootsw was held to 1.98 V across its devices, while boosted drives elsewhere
       could stress their drivers.
     - serious
     - No drive outside th_bootsw is boosted, and a whole-circuit run at 1.98 V in normal and
       test mode checks every device.
     - row ``device_voltage`` (bench ``stress``) at ff_hot, not met yet

Corner review
-------------

The first transistor cut, run at the corners on the schematic, showed two faults in the plan
(DR-10 and DR-11), and the plan was changed. The changed plan was read once more against the
specification, which raised DR-12 and DR-13.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - At ss_hot a part trimmed to 0.028 % rejected only 45.3 dB. In track the open-loop
       amplifier drove its offset current into S4, and Cf, reset through S4, sampled S4's
       drop, which moves with vdd (130 µV at 1 MHz at the end of track).
     - serious
     - Cf is reset through T3 to vcmo with Sf open in track, and Sf closes with S3 at the
       start of hold, so S4 only parks the output. S2 stays under 500 Ω. The trim bench
       drives the trim pins from the macro's vdd.
     - ``trim.rejection_db`` at four corners over five seeds; ``clkgen_modes`` for the new
       Sf and T3 phases; row ``switches_ron_s2`` (``make blocks``) at ss_hot and ss_cold
   * - DR-11
     - At ss_cold the tester refused every seed. Each side switch in test mode stepped x by
       0.49 of the move of f, the three measurements sat at x from 0.55 to 0.77 V, and the
       follower's slope changed with x as th_ota's tail source ran out of headroom.
     - serious
     - The tester leaves test mode between sides and enters it again from track, with vtest
       at the inputs' level and S2 opening first. The tail source keeps the follower's slope
       within 1 % over each leg.
     - ``trim`` at every corner, which prints x at the start of each measurement; row
       ``fgmt_error`` (``trim.fgmt_error_pct``) over the seeds; ``tester/`` testbench for the
       sequence; block row ``ota_follower_slope``
   * - DR-12
     - x moves with the input common mode by k·v in hold, and the amplifier's common-mode to
       differential gain g_cd turns that into g_cd·v at the output. With 5 % gds mismatch in
       a short input pair g_cd reaches 2.5e-3 and rejection falls to about 49 dB.
     - serious
     - th_ota holds g_cd under 1e-4 at every corner and seed.
     - block row ``ota_cm_to_dm`` (bench ``ota_cmdm``, 11 mV common-mode step of x at the
       hold operating point, five seeds); ``trim`` with ripple on the input common mode
   * - DR-13
     - In test mode the tested output loses its feedback branch, so the common-mode loop gain
       rises by 1.4 to 2 and a loop designed for 60° in hold may fall to about 50°.
     - moderate
     - stab breaks both loops in test mode too, with each side under test.
     - ``stab`` at every corner, in hold and in test mode with each side

The stab runs on the schematic at every corner (``signoff sim signoff/mudth.toml stab --corner C``)
found the case of DR-13 on the other loop. In test mode the common-mode margin stays at 86.9° or more,
while the differential margin falls from 82.7° in hold to 65.4° (tt, 125 C, side n under test at the
top of the ramp), still above 60°. The locked rows ``dm_phase_margin`` and ``cm_phase_margin`` take the
worst of the five states that stab visits, and the bench prints which state sets each figure.

Third review
------------

The review of the built design read the netlists and the measurement code and ran held-out cases
(DR-19 to DR-21). The plan then gained the whole macro's layout, floorplan and coupling budget, which
one more reviewer worked through by hand (DR-14 to DR-18 and DR-22). DR-14 to DR-19 are cases for the
cells and the assembly still to be drawn, and no run covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - The coupling budget summed static vdd nets with the rising phase lines and left out the
       falling ones. A net counts by how far it moves between S2's opening and the reading, so
       2 fF of vdd strap traded for 2 fF of φ2 coupling read 0 and give 25 µV.
     - serious
     - Three groups (static, rising, falling), each ΔC·(V at the reading - V at S2's opening).
     - not covered yet: a tested coupling measurement on the extracted macro, which comes with
       the assembly
   * - DR-15
     - The allowances were not in the rejection sum, which then reaches about 53 µV (53.5 dB).
     - serious
     - Allowances worked back from the sum: 0.3 fF a group, 1 fF of ΔP, 0.3 fF of output to x.
     - not covered yet: the same coupling measurement
   * - DR-16
     - S2 carries about 0.3 µA of ripple current in track, so a minimum-length S2 (1.6 % σ of
       resistance) and vcmx fed from one edge add 17 and 7 µV that the trim can't correct.
     - serious
     - S2's length and area set for under 2 µV at 3σ of R·Cs mismatch, and the references fed as
       a mirrored star from centre pins.
     - not covered yet: th_switches' own row once drawn, and the floorplan
   * - DR-17
     - Side n's trim lines change with the code while side p's ties have no mirror, so a 10 µm
       run beside x_n (0.4 fF, 5 µV) comes and goes with the code.
     - serious
     - Side p's ties from identical drivers routed as mirror images, coupling taken at codes 0,
       15, 16 and 31.
     - not covered yet: the coupling measurement at four codes
   * - DR-18
     - The macro's only row, rejection at tt, passes with 4 to 14 times every coupling allowance.
     - serious
     - A tested coupling measurement that fails above the allowances, and residual_pct on the
       extracted macro's couplings.
     - not covered yet: the macro's configuration
   * - DR-19
     - The kit's mismatch model moves only vth0 and toxe, so ota_cmdm can't show the input pair's
       output-conductance mismatch. One input device 2 % long gives g_cd of 9.3e-4 at tt.
     - serious
     - g_cd under 1e-4 at every corner with one input device 2 % long, in a row of the project's
       own.
     - not covered yet: that row comes with th_ota's rework before it is drawn
   * - DR-20
     - Every sign-off trim wrote code 16, so a tester that always writes 16 passed every corner,
       and the supply and common-mode paths shared one window in which they could cancel (74.5
       and 80.0 dB alone, 77.3 dB together at ss_hot). The floor printed at 10 nV read 0.
     - serious
     - Trims with side p's Cs 1.2 % large and small at every corner. Each path in a window of one
       whole ripple period that starts 1 µs after the change before it, the floor after the
       common-mode step, and held samples written to better than a nanovolt.
     - rows ``residual_side_p_high`` and ``residual_side_p_low`` at every corner; ``trim``
       prints ``rejection_db`` once for the supply path, the common-mode path and both, all judged
       by ``rejection``, and ``floor_uv`` (row ``trim_floor``); ``tests/test_ripple_dft.py``
   * - DR-21
     - An FGMT error of -0.023 %, inside 0.03 %, moved draw 70001 at ss_cold from its best code 16
       to 15, and bit 0's step was 0.076 % against 0.108 % across its carry.
     - moderate
     - Bit 0 drawn to the common step, the couplings between trim plates counted in the
       capacitor sums, the meter held at one instant of each step, and Cs ramped before and after
       Cf so that a drifting follower slope cancels.
     - ``model_trim`` (rows ``trim_lsb`` and ``trim_dnl``); row ``fgmt_error`` over five draws at
       every corner; the trims far from mid code; ``doc/failures.rst`` records the cases where the
       written code was not the best
   * - DR-22
     - At 6.5 minutes a trim run, the 33 or more trim runs alone need 215 core-minutes.
     - moderate
     - The target is about 2.2 minutes a trim run at ss_cold.
     - the table of processor time per bench from the CI run in the README
       (``scripts/bench_times.py``)

Later cases
-----------

The cases below came from runs of the built design. The changed test sequence of DR-23 then went to
one reviewer who had only the specification, the plan and the change, and who worked cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - Readings carried 1 mV rms of common-mode noise: 26 of 40 noisy model parts refused, worst
       residual 1.20 %.
     - serious
     - Follower output through 40 ns, three triangles a plate, move margin; step window kept for
       stuck bits.
     - ``trim_noise_residual``; ``fgmt_tb``
   * - DR-24
     - The datasheet allowed test mode 1.4 µs after power-up; start-up takes up to 3.7 µs, and an
       early entry refuses good parts.
     - moderate
     - Test mode 5 µs after the supply starts to rise.
     - row ``startup``
