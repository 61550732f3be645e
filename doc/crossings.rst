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
