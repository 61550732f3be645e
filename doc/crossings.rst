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

RESULTS_TABLE
