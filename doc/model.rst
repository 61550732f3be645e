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

The rig's meter reads the output that follows x, less ``vcmo``, through the bench's first-order filter
of 40 ns, stepped with the model, and holds it where the tester's ``strobe`` falls. With
``+meter_noise=FILE`` the meter's input also carries the record of the file, one column for each side
under test, as the bench ``trim_noise`` draws them (``tester.rst``).

Side n's Cs at code c is ``cs_n0`` plus ``trim_nK`` for every set bit K and ``pair_nJK`` for every
pair of set bits J and K, and its Cf is ``cf_n0`` plus ``cf_trim_nK`` for every set bit. The pair terms
carry the coupling between neighbouring trim plates, which joins x to bp only while the two plates are
switched apart. Side p's code is tied to 16 in the array, so its Cs and Cf are one figure each.

Parameters
----------

The model reads its parameters at time zero from the file given by ``+model_params=FILE``, written
by ``scripts/model_params.py`` from block simulations at one corner. A missing or non-finite
parameter stops the run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - ``cs_p``, ``cf_p``, ``cs_n0``, ``trim_n0`` .. ``trim_n4``, ``pair_n01`` .. ``pair_n34``,
       ``cf_n0``, ``cf_trim_n0`` .. ``cf_trim_n4``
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

Parameters at the corners
-------------------------

``make model-params`` runs the corner bench of the model (``signoff sim signoff/mudth.toml
model_trim``) at the four corners and keeps each corner's parameter file in ``build/model``. Its
block simulations take th_caparray and th_bootsw from their extracted layouts and the other cells
from their schematics. The main figures of the run recorded here read:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``ota_gain``
     - 790
     - 1092
     - 795
     - 541
   * - ``ota_gbw`` (MHz)
     - 103
     - 112
     - 82
     - 97
   * - ``ota_slew`` (V/µs)
     - 51.8
     - 47.5
     - 46.1
     - 52.7
   * - ``ota_follower_gain``
     - 0.9970
     - 0.9985
     - 0.9973
     - 0.9951
   * - ``cp_p`` (fF)
     - 482
     - 443
     - 529
     - 555
   * - ``s2_ron`` (Ω)
     - 128
     - 169
     - 254
     - 123
   * - ``leak_x`` (pA)
     - -1.1
     - -1.1
     - -43
     - -43

``ota_gbw`` is the differential loop's unity-gain frequency divided by its feedback factor, and the
model takes its hold time constant as 1/(2π·β·GBW) with β = Cf/(Cs + Cf + Cp). At tt and ss_cold
``leak_x`` is ngspice's gmin at the floating node, not a device leakage; with gmin at 1e-15 it reads
about -5 fA at tt.

Agreement with the transistors
------------------------------

The bench ``model`` (``scripts/model_bench.py agreement``) gives the transistors and the model the
same three imbalances. Side p's Cs is scaled by 1.0028, about three trim steps, by altering its MIM
values in the run. A MIM of 1.9 by 1.9 µm (about 8.4 fF) is added from x_p to vss inside
th_caparray, and th_ota's input device on x_p is drawn 5 % wide, both in the bench's own copy of the
cells. The model's parameters come from the block simulations of that same copy, and side p's Cs is
scaled by the same factor. Both run the tester's sequence, a 50 mV common-mode step and the three
ripple windows of ``benches/trim.sp`` (50 mVpp at 1 MHz on both inputs, then on the supply as well,
then on the supply alone), and each rejection is the same DFT of held samples. ``agreement_db`` is
the difference with both ripples applied, the specification's figure, and the bench prints the other
two paths beside it. The bench stops with an error when any rejection lies within 10 dB of the floor
that the same run reads over a ripple-free window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors (extracted core)
     - Model
   * - code written
     - 19
     - 19
   * - rejection, both ripples
     - 54.07 dB
     - 55.35 dB
   * - rejection, common-mode ripple alone
     - 53.68 dB
     - 55.03 dB
   * - rejection, supply ripple alone
     - 75.12 dB
     - 82.00 dB
   * - floor
     - 0.0021 µV
     - 0 µV

``model.agreement_db`` reads 1.28 dB against the limit of 3 dB in the CI run of commit 8fe3795. It
is taken with both ripples applied, the specification's figure. The supply path alone disagrees by
6.9 dB, at a level 21 dB below the common-mode path, so the model's supply rejection is the part of
it to improve; the common-mode path agrees within 1.35 dB. Most of the rejected ripple is the k·ΔP
term of the added MIM, 8.4 fF·k/Cf·25 mV = 45 µV with k = 0.44. A first trial with a 6.1 fF MIM read
57.7 dB on the transistors; the larger MIM brings the rejection near 55 dB.

Records
-------

``make model-records`` runs the records below at each corner from the parameter files of
``make model-params``, and ``make plots`` draws the datasheet's figures from them. The numbers here
come from one such run on the tester of commit 1bb634d, with the trims over the draws run again on the
tester of commit 8fe3795 at the capacitance corner of each corner (typical at tt, low at ff_hot, high
at ss_cold and ss_hot).

Trim over 1000 mismatch draws (``scripts/model_draws.py``, seed 1). Each draw moves every MIM unit of
the array by its own Gaussian draw with the kit's area mismatch of ``cap_mim_m3_1`` (0.47 % µm over
the square root of the unit's area, as typed into ``scripts/caparray_sizes.py``), and the tester
trims the model part with side p's Cs at its drawn value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Refused
     - Codes
     - Mid-code mismatch, 1σ
     - Residual, mean and 1σ
     - Worst residual
     - Residuals over 0.05 %
   * - tt
     - 0
     - 15 to 17
     - 0.029 %
     - -0.0004 % and 0.022 %
     - -0.047 %
     - 0
   * - ss_cold
     - 0
     - 15 to 17
     - 0.029 %
     - -0.0003 % and 0.022 %
     - -0.046 %
     - 0
   * - ss_hot
     - 0
     - 15 to 17
     - 0.029 %
     - -0.0003 % and 0.022 %
     - 0.047 %
     - 0
   * - ff_hot
     - 0
     - 15 to 17
     - 0.030 %
     - -0.0004 % and 0.022 %
     - 0.047 %
     - 0

Every residual is under 0.05 %. The draws are noiseless, and the bench ``trim_noise`` gives the
residual with the test-mode noise of each reading (``tester.rst``).

SFDR from 4096 held samples of a 2.401 MHz full-scale tone (bin 1967) at code 16, read with
``scripts/sfdr.py``: 80.7 dBc at tt, 85.4 dBc at ss_cold, 73.4 dBc at ss_hot and 74.5 dBc at ff_hot.
The largest spur is the third harmonic folded to 2.2 MHz, which comes from the on-resistance of
th_bootsw changing with the input. The 64-sample transistor bench ``sfdr`` read 79.7, 83.6, 72.9 and
73.5 dBc at the same corners in the CI run of commit bbc4eaa.

Rejection against the code and the ripple frequency (``scripts/model_sweeps.py``), side p's Cs 0.28
% large and nothing else unmatched: the best code is 19 at every corner, with 80.4 to 81.6 dB, and
rejection stays at 50 dB or more from code 13 (14 at ff_hot) to code 25. At code 19 it is the same
from 0.1 to 2.45 MHz, because the only imbalance left is the ratio residual, which acts alike at
every frequency. The S2 path and the amplifier's supply rejection enter only through mismatch, which
this part lacks.
