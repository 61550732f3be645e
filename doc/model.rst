MUDTH real-number model
=======================

``model/mudth_model.sv`` is a real-number SystemVerilog module with the macro's pins. The tester
sequence ``tester/mudth_tester.sv`` runs on it in Icarus without change, through the same ramp DAC and
meter as on the transistors (``model/model_rig.sv``). The model steps in time every 0.25 ns and keeps,
for each side, the charge at the summing node x, the levels of the bottom plate bp and of the outer
plate f of Cf, and the differential output.

Equations
---------

Track (``clk`` high, test mode off). S1 and S2 are closed, the output is parked at ``vcmo``, and each
side follows its input through the switches' time constants::

    bp = vin - Ron1(vin)·Cs·dvin/dt
    x  = vcmx + Ron2·Cs·dvin/dt
    f  = vcmo

Ron1(vin) is a parabola through th_bootsw's on-resistance at 0.4, 0.8 and 1.2 V, which gives the
tracking distortion.

Sampling. At the hold edge S2 opens and the charge at x is fixed::

    Q = Cs·(x - bp) + Cf·(x - f) + Cp·x + q2

where q2 is the charge that S2 leaves on x. A floating x then gains the leakage current
``leak_x`` of th_switches.

Hold. S3 takes bp to ``vcmi`` and Sf joins f to the output. Charge balance at each x gives::

    x_s = (Q_s + Cs_s·vcmi + Cf_s·vout_s) / (Cs_s + Cf_s + Cp_s)

The common-mode loop holds (vout_p + vout_n)/2 at ``vcmo``. The amplifier closes the differential
loop with::

    vd = vout_p - vout_n = -A·((x_p - x_n) - v_eq)
    v_eq = Vos + PSR·Δvdd + PSR_q·(dvdd/dt)/ω + g_cd·(x_cm - vcmx)

where Δvdd is the supply's move from its level at time zero and ω is 2π·1 MHz. These equations are
linear in vd and give the target of each step. The gain's change over the swing then scales the
target by 1 + a·u + b·u², with u the output swing per side over 0.4 V and a, b from th_ota's chord
gains at +0.4 V and -0.4 V. The output approaches the target with the loop's time constant
1/(2π·GBW), and its rate is held to twice the slew rate of one output.

Because each side keeps its own Cs, Cf and Cp, the input common mode reaches the output as
(1 - k)·ΔR - k·ΔP without a separate term, and S2's charge, the offset and the supply ripple pass
through the same charge balance.

Test mode. The side under test floats with the charge it had when S2 opened at entry. With
``test_sel`` low, T1 takes its bp to ``vtest`` and T3 holds f at ``vcmo``. With ``test_sel`` high, S3
holds bp at ``vcmi`` and T2 takes f to ``vtest``. The other side's output follows x of the side under
test through Tfol, with the follower gain G of th_ota, and the common-mode loop mirrors it::

    side p tested: vout_n = vcmx + G·(x_p - vcmx) - v_eq,  vout_p = 2·vcmo - vout_n
    side n tested: vout_p = vcmx + G·(x_n - vcmx) + v_eq,  vout_n = 2·vcmo - vout_p

Side n's Cs at code c is cs_n0 plus ``trim_nK`` for every set bit K. Side p's code is tied to 16 in
the array, so its Cs is one figure.

Parameters
----------

The model reads its parameters at time zero from the file given by ``+model_params=FILE``, written
by ``scripts/model_params.py`` from block simulations at one corner. A missing or non-finite
parameter stops the run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - ``cs_p``, ``cf_p``, ``cs_n0``, ``trim_n0`` .. ``trim_n4``, ``cf_n``
     - th_caparray's MIM values at the corner, on the extracted netlist, with the extracted wiring
       counted as in ``scripts/ratio_from_caps.py``
   * - ``cp_p``, ``cp_n``
     - the array's other capacitance at x, th_ota's input capacitance and th_switches' capacitance at x
   * - ``ota_gain``, ``ota_gbw``, ``ota_slew``, ``ota_gain_high``, ``ota_gain_low``
     - th_ota with th_cmfb and th_bias in the hold configuration
   * - ``ota_offset``, ``ota_psr``, ``ota_psr_q``, ``ota_gcd``
     - the same configuration with matched capacitors, so that a differential output comes from the
       amplifier alone
   * - ``ota_follower_gain``
     - th_ota as the test-mode follower
   * - ``s1_ron``, ``s1_ron_low``, ``s1_ron_high``
     - th_bootsw at 0.8, 0.4 and 1.2 V
   * - ``s2_ron``, ``s2_charge``, ``leak_x``
     - th_switches

The module parameters are imbalances and faults placed on top of these figures by a testbench:
``CsScaleP`` scales side p's Cs, ``CpExtraP`` adds to side p's Cp, and ``T1Open`` and ``T2Open``
hold a test switch open.

Not modelled: the trim gates' coupling of the supply into x, the clock feedthrough of the phases,
noise, and the amplifier's output common-mode error. The model holds at the bench's 10 µA bias and
reads neither ``ibias`` nor ``vss``.
