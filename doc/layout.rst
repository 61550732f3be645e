Layout
======

th_bootsw is the only leaf cell drawn so far. Its layout is built by ``layout/th_bootsw.tcl``, a Magic
script that places the devices from the PDK's own Magic generators and wires them by hand.
``make layout`` runs it in ``build/layout/`` and writes ``build/layout/th_bootsw.gds``. The cell is
signed off alone by ``signoff run signoff/th_bootsw.toml``, which runs both DRC decks, LVS against
``build/xschem/th_bootsw.spice``, the extraction and the on-resistance bench on the extracted netlist.
``make layout-png`` draws the picture below from the GDS with ``scripts/layout_png.py``.

.. image:: th_bootsw_layout.png

th_bootsw
---------

Cboost (22 um by 22 um) takes the left part of the cell, with its bottom plate on metal 3 and its top
plate on metal 4. Mswitch is drawn as eight fingers of 5 um beside it. Its vin fingers and vout
fingers are strapped on metal 2 across the device and leave on metal 3 at the bottom edge, and the
alternating poly contacts are joined by metal 1 on three sides of the device.

The other nfets stand in one row with Mswitch inside a p-tap ring, whose bottom side is the vss rail.
The pfets stand in a row above, in two n-wells with n-tap rings. Mpass and Mcharge share a well tied
to top, and its ring reaches the top plate of Cboost on metal 4. The other pfets share a well whose
top side is the vdd rail. The nets that join the rows run on metal 2 tracks between them, and every
gate, source and drain reaches its track on metal 1. The phi and delay inverters and the reset
gate stand with their pfets above their nfets, so they share the gate and output columns. Cdelay
(5 um by 5 um) sits at the top right, above the metal 2 tracks.

The top side of the p-tap ring and the bottom sides of the n-tap rings are local interconnect only,
so the metal 1 columns cross them. The unused second gate contact of every small device is widened,
because alone it is under the minimum metal 1 area.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``vin``
     - metal 3
     - bottom edge, x from 27.9 um to 29.4 um
   * - ``vout``
     - metal 3
     - bottom edge, x from 25.8 um to 27.3 um
   * - ``phi``
     - metal 2
     - right edge, y = 17.6 um
   * - ``vdd``
     - metal 1
     - rail along the top, y from 24.0 um to 25.0 um
   * - ``vss``
     - metal 1
     - rail along the bottom, y from 0.2 um to 1.0 um

Results
-------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck of the PDK on one thread
     - 0 violations
   * - DRC, Magic's full rules
     - 0 violations
   * - LVS, Magic and Netgen
     - 20 devices and 5 ports match
   * - Cell size
     - 56.43 um by 25.0 um, 1410.75 um²
   * - Wiring capacitance
     - 140.1 fF
   * - ``bootsw_ron.ron_max_ohm`` at ss_hot, extracted
     - 41.26 Ω, at most 60 Ω

The on-resistance on the schematic and on the extracted netlist is given below in ohms. The extracted
figure is lower at every corner because the models give eight separate devices of 5 um a lower
resistance than one device of W = 40 um with nf = 8. With Mswitch written as eight such devices, the
schematic reads 39.6 Ω at ss_hot, and the extracted wiring adds the rest.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Schematic
     - 27.8
     - 30.1
     - 43.0
     - 34.9
   * - Extracted
     - 25.0
     - 28.0
     - 41.3
     - 32.0

The schematic carried estimated wire loads on gate, top and bottom until the cell was drawn. They
were removed because LVS fails on ideal elements. The extracted capacitance of these nets is given
below in fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Removed estimate
     - Extracted, to vss
     - Extracted, to all nets
   * - ``gate``
     - 5
     - 5.9
     - 17.7
   * - ``top``
     - 3
     - 7.2
     - 52.8
   * - ``bottom``
     - 3
     - 15.6
     - 63.4

Of the totals of top and bottom, 43.4 fF lies between the two nets. Magic reports 43.1 fF between the
plates of a lone 22 um MIM capacitor in addition to the device itself, so the extracted netlist counts
the plate area twice. Without that capacitor the extracted on-resistance at ss_hot is 41.6 Ω. The
bottom plate's 11.3 fF to the substrate also belongs to the MIM capacitor, whose metal 3 lies over
the substrate.
