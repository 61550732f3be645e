Block benches
=============

The block benches in ``benches/blocks/`` hold each leaf cell to the plan's block budgets.
``make blocks`` runs them through ``benches/blocks/blocks.toml`` at every corner and writes their
output to ``build/blocks/``. They are not part of the sign-off run.

The figures below come from ``signoff sim`` of these decks on the schematic, in working
configurations with the same cells and corners as ``blocks.toml``, while each block was designed.
The th_ota and th_clkgen figures were taken after their last change. The th_bootsw, th_switches and
th_caparray figures predate the last change of th_clkgen and of the Sf inverter in th_switches,
which do not enter them. The th_bootsw figures also include its estimated wire loads, which were
removed when the cell was drawn (``doc/layout.rst``). ``make blocks`` has not been run on the final
state.

Sampling switch and switches
----------------------------

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Budget
   * - ``bootsw_ron.ron_max_ohm``
     - 28.1
     - 30.6
     - 43.6
     - 35.2
     - under 60 at ss_hot
   * - ``bootsw_hd3.hd3_dbc``
     - -121
     - -130
     - -117
     - -124
     - under -80 at ss_hot
   * - ``bootsw_stress.max_device_v``
     - 1.822
     - 1.823
     - 1.767
     - 2.014
     - at most 1.98 at ff_hot (missed)
   * - ``switches_ron`` S2 / Tfol at 0.65 V (Ω)
     - 399 / 853
     - 734 / 1731
     - 929 / 2106
     - 349 / 710
     -
   * - ``switches_ron`` S3 / S4 at 0.8 V (Ω)
     - 32 / 57
     - 158 / 284
     - 105 / 191
     - 26 / 46
     - S3 under 200, S4 under 300 at ss_cold
   * - ``switches_ron`` Sf, worst over 0.4 to 1.2 V (Ω)
     - 83
     - 255
     - 132
     - 49
     - under 300 at ss_cold
   * - ``switches_leak.leak_pa``
     - 1.4
     - 1.4
     - 25.7
     - 25.7
     - under 40 at ff_hot

The HD3 figures near -120 dBc sit at the simulator's floor. The stress figure of th_bootsw comes from
10 to 35 mV of edge overshoot on its internal logic nodes, and the pass device alone peaks at 1.77 V.

Clock generator
---------------

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Budget
   * - ``nonoverlap_min_ns``
     - 1.084
     - 2.048
     - 1.682
     - 0.699
     - at least 0.5
   * - ``nonoverlap_max_ns``
     - 1.153
     - 2.120
     - 1.840
     - 0.762
     - at most 3
   * - ``phi2_delay_ns``
     - 1.664
     - 2.847
     - 2.523
     - 1.157
     - at most 5
   * - ``phi1e_lead_ns``
     - 0.291
     - 0.418
     - 0.411
     - 0.235
     - S2 opens first

``clkgen_modes.mode_errors`` is 0 at every corner (416 level checks over the eight test-pin states).

Amplifier, CMFB and bias
------------------------

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Budget
   * - ``ota_loop.dm_pm_deg`` / ``cm_pm_deg``
     - 84.2 / 97.9
     - 84.2 / 91.4
     - 85.4 / 95.6
     - 83.4 / 99.3
     - at least 60
   * - ``ota_loop.dm_gbw_mhz``
     - 102.8
     - 111.2
     - 82.3
     - 98.0
     - at least 60 at ss_hot
   * - ``ota_loop.slew_v_per_us``
     - 50.3
     - 45.7
     - 44.4
     - 51.0
     - at least 40
   * - ``ota_loop.cm_error_mv``
     - 1.9
     - 2.6
     - 2.2
     - 5.0
     - at most 10
   * - ``ota_loop.ota_idd_ua``
     - 578.8
     - 545
     - 583
     - 607
     - at most 600 at tt
   * - ``ota_gain.inv_loop_gain_change``
     - 3.63e-4
     - 2.12e-4
     - 8.7e-4
     - 7.5e-4
     - under 4e-4 at ss_cold

The gain change at the hot corners is over the value that the plan budgets at ss_cold, since the
sinks were degenerated to lower their noise. The SFDR row on the whole circuit holds it. The
``ota_loop`` bench drives the bottom plates from a source through 50 Ω in place of S1 and S3, and uses
kit transistors for S2 and S4.

Capacitor array
---------------

.. list-table::
   :header-rows: 1

   * - Capacitance corner
     - ``caparray_lsb.lsb_pct``
     - Span low / high (%)
   * - typical (tt)
     - 0.0935
     - -1.496 / +1.403
   * - high (ss_cold, ss_hot)
     - 0.0921
     - -1.474 / +1.382
   * - low (ff_hot)
     - 0.0949
     - -1.519 / +1.424

``scripts/caparray_sizes.py`` gives the same LSB from the kit's equations. The fixed capacitance at
x is 43.8 fF at tt, and its difference between x_p and x_n is under 0.5 fF over two mismatch samples.
