Crossings
=========

The sign-off corners pair slow devices with the low supply and fast devices with the high supply.
The crossings below break those pairs, and each block's shortest bench runs once at each of them on
the schematic. They run outside CI, from ``benches/crossings.toml``, which includes the block
configuration ``benches/blocks/blocks.toml`` and adds the crossing corners. The slow and cold corner
at 1.62 V is the sign-off corner ss_cold, so it is run with the others.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 125 C
     - low
   * - tt_res_high_cap_low
     - tt
     - 1.8 V
     - 27 C
     - resistors high, capacitors low
   * - tt_res_low_cap_high
     - tt
     - 1.8 V
     - 27 C
     - resistors low, capacitors high

The commands are::

   make crossings

which runs, one bench after another with two or three corners at a time::

   signoff sim benches/crossings.toml BENCH --corner ss_cold,ss_cold_1v98,ff_hot_1v62,tt_res_high_cap_low,tt_res_low_cap_high

for the benches bootsw_ron, switches_ron, caparray_lsb, clkgen_timing, clkgen_modes, ota_loop,
ota_follower, ota_cmdm and cmfb_hold, and the whole circuit's trim bench at ff_hot with 1.62 V::

   signoff sim signoff/mudth.toml trim --corner ff_hot --at vdd=1.62 --samples 2 --seed 1

Results
-------

Every block works at every crossing and no row is missed. The table gives the worst figure over the
five corners and the corner that sets it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
   * - ``bootsw_ron.ron_max_ohm``
     - at most 60 Ω
     - 43.6 Ω
     - ff_hot_1v62
   * - ``switches_ron.ron_s2_ohm``
     - at most 500 Ω
     - 254 Ω
     - ss_cold
   * - ``switches_ron.ron_s3_ohm``
     - at most 200 Ω
     - 158 Ω
     - ss_cold
   * - ``switches_ron.ron_s4_ohm``
     - at most 300 Ω
     - 284 Ω
     - ss_cold
   * - ``switches_ron.ron_sf_ohm``
     - at most 300 Ω
     - 255 Ω
     - ss_cold
   * - ``caparray_lsb.lsb_pct``
     - 0.09 % to 0.097 %
     - 0.0921 % to 0.0949 %
     - tt_res_high_cap_low (high end)
   * - ``caparray_lsb.fixed_diff_ff``
     - at most 2 fF
     - 0.0001 fF
     - ss_cold
   * - ``clkgen_timing.nonoverlap_min_ns``
     - at least 0.5 ns
     - 0.90 ns
     - ff_hot_1v62
   * - ``clkgen_timing.nonoverlap_max_ns``
     - at most 3 ns
     - 2.11 ns
     - ss_cold
   * - ``clkgen_timing.phi2_delay_ns``
     - at most 5 ns
     - 2.85 ns
     - ss_cold
   * - ``clkgen_timing.phi1e_lead_ns``
     - at least 0.1 ns
     - 0.278 ns
     - ss_cold_1v98
   * - ``clkgen_modes.mode_errors``
     - 0
     - 0
     - every corner
   * - ``ota_loop.dm_pm_deg``
     - at least 60°
     - 83.0°
     - tt_res_high_cap_low
   * - ``ota_loop.cm_pm_deg``
     - at least 60°
     - 90.0°
     - ss_cold
   * - ``ota_loop.dm_gbw_mhz``
     - at least 60 MHz
     - 94.0 MHz
     - tt_res_low_cap_high
   * - ``ota_loop.slew_v_per_us``
     - at least 40 V/µs
     - 47.4 V/µs
     - tt_res_low_cap_high
   * - ``ota_loop.cm_error_mv``
     - at most 10 mV
     - 5.02 mV
     - ff_hot_1v62
   * - ``ota_loop.ota_idd_ua``
     - at most 600 µA (row at tt)
     - 593 µA
     - ff_hot_1v62
   * - ``ota_loop.bias_idd_ua``
     - at most 60 µA
     - 42.8 µA
     - ff_hot_1v62
   * - ``ota_follower.follower_slope_change_pct``
     - at most 1 %
     - 0.51 %
     - ss_cold
   * - ``ota_cmdm.g_cd, five seeds``
     - at most 1e-4
     - 7.1e-5
     - ff_hot_1v62, seed 4
   * - ``cmfb_hold.cm_drift_mv``
     - at most 5 mV
     - 2.23 mV
     - ff_hot_1v62

The block figures come from one ``signoff sim`` run of each bench over the five corners on the current
schematics (th_ota with its tail and top sources at L = 2), with the output kept in
``build/crossings/``. The amplifier's current at ff_hot_1v62 is 7 µA under the 600 µA that its row
holds at tt, and it reaches 612 µA at ff_hot with 1.98 V, where the row does not apply.

The trim bench at ff_hot with 1.62 V and 125 C, on the schematic with th_ota's new sizing, before
the array was drawn and before the trim benches put a time point ahead of every meter reading
(``signoff sim signoff/mudth.toml trim --corner ff_hot --at vdd=1.62 --samples 2 --seed 1``), trimmed
both draws:

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - Residual (%)
     - Rejection (dB)
     - FGMT error (%)
     - Floor (µV)
   * - 10001
     - 16
     - 0.0027
     - 71.8
     - -0.0265
     - 0.045
   * - 10002
     - 16
     - 0.0580
     - 69.9
     - -0.0184
     - 0.002

x sat between 0.5456 V and 0.5464 V at the start of every FGMT measurement.

Device stress at ss_cold with 1.98 V
------------------------------------

The stress bench of the whole circuit was run once at the slow and cold corner with the high supply,
by hand and outside ``make crossings``, on the schematic of th_clkgen with the clamps on the T3 gating
NANDs (th_bootsw and th_caparray from their extracted layouts)::

   signoff sim signoff/mudth.toml stress --corner ss_cold --at vdd=1.98

It reads ``max_device_v`` = 2.294 V. The row ``device_voltage`` holds 1.98 V at ff_hot only, where
the same schematics read 2.0715 V. The worst devices are the output-side PMOS of the T2 and T1 NOR
gates of the test gating in th_clkgen.

.. list-table::
   :header-rows: 1

   * - Device
     - Voltage
     - Time
     - Nodes
   * - ``xclk.xmpt2p_b``
     - 2.2940 V drain-source
     - 1601.1 ns
     - ``p_t2p`` at 2.294 V, ``t2_p`` at 0 V
   * - ``xclk.xmpt1p_b``
     - 2.1272 V drain-source
     - 1900.7 ns
     - ``p_t1p`` at 2.126 V, ``t1_p`` at 0 V
   * - ``xclk.xmpt1n_b``
     - 2.1269 V drain-source
     - 1300.7 ns
     - ``p_t1n`` at 2.126 V, ``t1_n`` at 0 V
   * - ``xclk.xmnholdgate``
     - 2.1060 V gate-source
     - 496.8 ns
     - ``hold_gate_b`` at 2.106 V, ``hold`` rising through 1.10 V

At 1600 ns ``test_sel`` falls while ``test_side`` rises, so ``sel_b`` and ``under_p_b`` rise
together and turn off both PMOS of the T2 stack of side p. The node ``p_t2p`` between them rose from
1.981 V at 1600.28 ns to 2.210 V at 1600.57 ns, while ``t2_p`` was pulled to 0 V by 1600.70 ns, and
reached 2.294 V at 1601.1 ns. It still sat at 2.293 V at 1602.4 ns. On the rising ``test_sel`` edge
at 1300 ns ``p_t1n`` rose from 2.006 V at 1300.22 ns to 2.126 V at 1300.56 ns with ``under_n_b`` at
1.98 V, so the lower PMOS of that stack was already off, and ``p_t1p`` read the same levels at
1900 ns. The T3 gating devices read at most 2.0605 V (``xclk.xmnt3p_a`` at 1000.4 ns), and no other
device reaches 2.11 V.
