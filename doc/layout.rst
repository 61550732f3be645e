Layout
======

th_bootsw and th_caparray are drawn. Each layout is built by a Magic script in ``layout/`` that
places the devices from the PDK's own Magic generators (the MIM units of th_caparray are painted
directly) and wires them by hand. ``make layout`` runs both scripts, writes the GDS files to
``build/layout/`` and extracts each cell with ``signoff extract`` into ``build/extracted/``, the
netlist that every bench of the whole circuit simulates in place of the schematic
(``signoff/mudth.toml`` gives both cells their ``layout`` key). Each cell is signed off alone by
``signoff run signoff/CELL.toml``, which runs both DRC decks, LVS against the schematic netlist in
``build/xschem/``, the extraction and the cell's own bench on the extracted netlist.
``make layout-png`` draws the pictures from the GDS with ``scripts/layout_png.py``.

.. image:: th_bootsw_layout.png

.. image:: th_caparray_layout.png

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

th_caparray
-----------

The array holds both sides' Cs, Cf and trim units in one block of cap_mim_m3_1 units with a dummy
ring. Side p is drawn in the left half and side n is its mirror image about the vertical centre line,
so x_p and x_n see the same wiring. Each half is five columns by six rows of main units, 15 Cs and 15
Cf, in the pattern below (row 0 at the bottom, column 0 at the outer edge). The Cf units are 7.87 um
by 7.64 um, and the Cs units are 0.13 um narrower, which takes out the wiring that the extraction adds
to Cs at x (see below). Within a side the column centroids of Cs and Cf coincide and their row centroids differ by one
fifteenth of a row (0.78 um), which is the closest an odd count allows on six rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Columns 0 to 4
   * - 5
     - f s f s f
   * - 4
     - s f s f s
   * - 3
     - s f s f s
   * - 2
     - f s f s f
   * - 1
     - f s f s f
   * - 0
     - s f s f s

The trim units stand in a row below row 0, each switched unit above its own switch tile and the five
fixed Cf trim units (the widths of code 16) beyond them. The trim row is not part of the centroid
pattern, so a gradient along y moves Cs against Cf by the trim units' share, about 3 % of the gradient
across one row pitch. The FGMT measures and trims this with the rest of the ratio.

The bottom plates are metal 3. Between the rows, each channel carries an f track below and a bp track
above, and every Cs unit reaches the bp track under it while every Cf unit reaches the f track above
it. The bp tracks join on a spine at the outer edge and the f tracks on a spine at the centre line.
The bp spine stops at the lowest bp track and reaches the trim row's level on metal 2 under the
dummy column, because a metal 3 spine beside the trim row would face the first trim plate alone.
The top plates are metal 4, joined by a strap over each column, a strap over the trim row and a bus
along the top, which leaves the array at the outer edge toward the switch bank. Each signal unit takes
its top plate through a contact strip down its middle (1 um wide for a main unit, 0.5 um for a trim
unit) rather than over its whole area, because Magic counts metal 4 over the bottom plate as wiring
on top of the MIM device, although capm shields it. Unrelated metal 3 keeps 1.34 um from every capm
edge, Magic's rule for the MIM.

The dummy ring is one metal 3 ring under every dummy unit, with each dummy's top plate tied to it
through a via3, so every dummy has both plates on vss and LVS drops it. The bottom row of the ring is
made of narrow dummies, so the switch lanes can pass under the ring on metal 2 between them. The bp
and x lines cross the ring on metal 4 at the outer edge, and f crosses it at the centre on its way to
the port at the bottom edge.

The switch bank lies below the ring, ten tiles a side at a pitch of 3.8 um. A tile stacks the park
pfet, the select pfet, the select nfet and the park nfet, each in its own guard ring. The body rails
run on metal 1 through the rings, vdd joined at the outer end and vss toward the centre. Each unit
lane runs 0.26 um from the next tile's x lane, and a dummy x lane stands beside the last one, so every
trim plate has the same wiring to x. The gate lines of the five bits and their complements run on metal 3 below the tiles. On side p they are tied
to vdd and vss for code 16 at the ends of the lines, and on side n they are the trim ports.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck of the PDK and Magic's full rules
     - 0 violations in each
   * - LVS, Magic and Netgen
     - 90 MIM units, 80 transistors and 18 ports match, the dummies dropped
   * - Cell size
     - 128.2 um by 121.1 um, 15 522 um²
   * - Wiring capacitance
     - 1049 fF
   * - ``caparray_lsb.lsb_pct``, extracted, over tt, ss_cold and ff_hot
     - 0.0912 % (ss_cold) to 0.0936 % (ff_hot), within 0.09 % to 0.097 %
   * - ``caparray_lsb.fixed_diff_ff``, extracted, worst corner
     - 0.64 fF, at most 2 fF

In hold the wiring from x to its own bp (54.8 fF a side) adds to Cs, the wiring from x to its own f
(43.8 fF) adds to Cf, each selected trim plate adds its wiring to x (2.6 fF to 3.1 fF) to Cs, and each
parked plate adds its wiring to bp (1.2 fF) to Cs and its wiring to f (0.07 fF to 0.44 fF) to Cf.
Neighbouring trim plates couple by 0.32 fF to 0.43 fF, and such a coupling joins x to bp while one
plate of the pair is selected and the other parked. The two plates of a bit are always switched
apart (1.77 fF over the five bits), and the narrow plate of bit K and the wide plate of bit K+1 are
apart while the two bits are equal. The extracted netlist holds no other coupling between trim
plates, and none between a trim plate and the other side. Together these put 32.7 fF more on Cs
than on Cf at code 16, and the narrower Cs units take 30.4 fF out, so Cs/Cf at code 16 on the
extracted array is 1.0012 at typical. ``scripts/caparray_probe.py --netlist`` writes this wiring next
to the unit values (``coupling_narrow0_wide1_n`` and so on for the plate pairs), and
``scripts/ratio_from_caps.py`` counts it by the state of each trim switch. The rest of the wiring at x
(54.1 fF a side, most of it to the dummy ring and the switch bank) is part of Cp. The parked plates'
wiring to vss, vdd and the gate lines also adds to Cp, so the fixed capacitance that ``caparray_lsb``
reads at x_n moves by 0.72 fF over its five codes.

Counted this way, a step of Cs_n depends on the neighbouring bits. The table gives the step that each
bit adds at tt with both neighbouring bits clear and with both set (``trim_nK`` and the pair terms
``pair_nJK`` of ``signoff sim signoff/mudth.toml model_trim --corner tt``, extracted array). Bit 4
also raises Cf_n by 0.28 fF, because its parked narrow plate is the last in the row and carries
0.44 fF to f beside the first Cf trim unit.

.. list-table::
   :header-rows: 1

   * - Bit
     - Step, neighbours clear
     - Step, neighbours set
   * - 0
     - 1.568 fF
     - 2.216 fF
   * - 1
     - 3.165 fF
     - 4.483 fF
   * - 2
     - 6.940 fF
     - 8.331 fF
   * - 3
     - 14.435 fF
     - 16.021 fF
   * - 4
     - 29.715 fF
     - 30.580 fF

The steps of Cs_n/Cf_n between adjacent codes lie between 0.64 and 1.23 mean steps (0.0596 % to
0.1148 %), with a mean of 0.0936 % and the largest departure from it 0.36 mean steps at tt. The
shortest step is the carry from code 15 to 16, the longest that from 23 to 24. Bit 0 steps by
0.83 mean steps with bit 1 clear and by 1.17 with bit 1 set.

The sum agrees with the simulated extracted array. ``signoff sim signoff/th_caparray.toml caparray_lsb
--corner tt`` reads Cs_n at codes 0, 15, 16, 17 and 31 within 0.01 fF of the sum, which is the
bench's print resolution, and Cf_n 0.02 fF above it, which is the coupling from f_n to x_p that the
bench's drive on x_p adds. Its figures of 0.0924 % for the mean step (of Cs_n/Cf_n itself, not
referred to code 0), 0.059 % from code 15 to 16 and 0.077 % from code 16 to 17 are the sum's
0.0924 %, 0.0588 % and 0.0770 %. A sum of the same netlist that merges the nets joined by the
conducting switches at each code gives the same Cs_n and Cf_n as ``scripts/ratio_from_caps.py``
within 0.0001 fF at codes 0 to 3, 15 to 17 and 31.

The planted layout fault ``tests/faults/caparray_trim_via.patch`` leaves out the via2 between each
trim unit and its switch lane, and LVS fails on it.
