Primitives
==========

The primitives are Python functions in the package ``ortho_track.primitives``, which holds one module for each family: ``rings``, ``switches``, ``pairs``, ``mirrors``, ``capacitors`` and ``resistors``. Each draws into a klayout.db layout, places the kit's SG13_dev PCells with string parameters and returns a ``Placed`` object that holds the new cell and a dictionary of its terminals. A terminal names its metal and the box of its pin, in the cell's own coordinates in um. Every terminal carries a pin shape and a text label on that metal, so a cell can be checked alone or wired from a level above. Every primitive with MOS devices takes the kind ``nmos`` or ``pmos``, and a guard ring also takes ``substrate``. A primitive refuses a bad size before it draws anything, and leaves no cell behind.

The kit is read from ``$PDK_ROOT/ihp-sg13g2``. Layer numbers come from its ``sg13g2.lyp`` and rule values, including the device limits, from its ``sg13g2_tech.json``. ``ortho_track.kit.load_kit`` refuses an unknown kit name, and the device checks refuse a size that the kit's PCells would draw wrongly before anything is drawn.

Library core
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - function
     - purpose
   * - ``kit.load_kit(name, root)``
     - reads the layer and rule tables of a kit under ``root`` (default ``$PDK_ROOT``)
   * - ``geometry.Drawing(kit)``
     - a layout in the kit's technology with layer look-up by name, snapping to the 5 nm grid and PCell placement
   * - ``Drawing.contacts``, ``Drawing.via_stack``
     - centred arrays of Cont, or of every via between two metals, with the kit's sizes, spacings and enclosures
   * - ``Drawing.wire``, ``Drawing.label``
     - a straight wire on a metal, and a port label with its pin shape
   * - ``devices.check_mos``, ``devices.place_mos``
     - checks a size of sg13_hv_nmos or sg13_hv_pmos and places its PCell

A MOS size is refused when W a finger or L is outside the kit's range (sg13_hv_nmos L from 0.45 um, sg13_hv_pmos L from 0.40 um, W a finger from 0.30 um, both up to 10 um), when a value is off the 5 nm grid, or when a finger is under 0.3 um and not a multiple of 10 nm. The last rule is kept although the HV devices never reach it, because the kit's PCells draw such fingers without contacts and the library also serves smaller devices.

Guard rings
-----------

``guard_ring(drawing, kind, box, width)`` draws a ring whose inner edge is ``box``. ``guarded_device`` draws the same rings around one device in the middle of the box, whose body they tie. The signed-off sizes are guarded devices, so that LVS has a device whose body connection it can match.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - kind
     - rings
     - terminals
   * - ``nmos``
     - p+ Activ ring with pSD, contacts and Metal1
     - ``vss``
   * - ``pmos``
     - n+ Activ ring with contacts and Metal1 in an n-well that covers the ring and the box
     - ``vdd``
   * - ``substrate``
     - the p+ ring, and outside it an n+ ring in its own n-well ring
     - ``vss``, ``vdd``

The ring width must hold one contact with its enclosure, at least 0.30 um. An n+ ring must be at least 1 um wide. The rings carry no nBuLay, so NBL.a does not bind them, but they keep the width that it sets for the kit's ntap1, so that an ntap1 can stand in for any side of a ring. The n-well ring of the substrate guard lies 0.85 um outside the p+ ring and has the same width.

Transmission gate
-----------------

``transmission_gate(drawing, wn, wp, ln, lp, fingers, ring, well_ring)`` places an sg13_hv_nmos in a p+ ring of width ``ring`` (0.5 um) and an sg13_hv_pmos in an n-well with an n+ ring of width ``well_ring`` (1 um) side by side. ``wn`` and ``wp`` are total widths, split over ``fingers`` gate fingers. Their sources join on the Metal2 track ``a`` and their drains on ``b``, and both tracks run across the two rings. Each gate has its own Metal2 track.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - terminal
     - function
   * - ``a``, ``b``
     - switched terminals
   * - ``en``, ``enb``
     - NMOS gate, high to close, and PMOS gate, low to close
   * - ``vdd``, ``vss``
     - n-well ring and p+ ring

Common-centroid pair
--------------------

``common_centroid_pair(drawing, kind, w, l, fingers, pattern, dummies, ring)`` places one PCell segment for each letter of ``pattern`` and ``dummies`` segments of the same size at both ends. Each device has ``fingers`` gate fingers of width ``w``, shared equally among its segments, so its total width is ``w`` times ``fingers``. The pattern must hold as many A as B and give both one centroid (ABBA, ABBAABBA), and ``fingers`` must be a multiple of the count of A. The ring is 0.5 um wide around an NMOS pair and 1 um around a PMOS pair unless ``ring`` is given. Sources join on track ``s``, drains on ``da`` and ``db``, gates on ``ga`` and ``gb``. The tracks above the row run bulk, ``da``, ``s``, ``db``, bulk and those below run bulk, ``ga``, ``gb``, bulk, so that both drains and both gates have the same neighbours. The dummies have gate, source and drain on the bulk tracks next to the row, and every bulk track is tied to the guard ring at both of its ends. In the extraction of pair_n_w2_l1_f4_abba by ``signoff run signoff/primitives.toml``, da and db carry 7.97 and 8.11 fF of wiring capacitance, ga and gb 9.85 and 9.95 fF, and the capacitance between da and db is 0.04 fF. An NMOS pair sits in a p+ ring (bulk ``vss``) and a PMOS pair in an n-well with an n+ ring (bulk ``vdd``).

Cascoded current mirror
-----------------------

``cascoded_mirror(drawing, kind, w, l, wc, lc, ratios, fingers, pattern, dummies, ring)`` draws a low-voltage cascoded mirror. The mirror units (W ``w``, L ``l``) lie in one row and the cascode units (``wc``, ``lc``) in a second row beside it, in the same order, and both rows share the Metal2 tracks and one guard ring. Every unit is a PCell of its own with ``fingers`` gate fingers. The input is one unit, and each output has as many units as its entry of ``ratios``, which must be a whole number of at least 1. The gate of every mirror unit is ``in``, which is also the drain of the input's cascode, so the input is diode-connected through its cascode. The cascode gates are ``vcasc``, which the user biases so that the mirror units stay in saturation.

The unit order follows ``pattern``, a string with A for the input and B, C and so on for the outputs. Without a pattern the units are placed about one centre where at most one device has an odd count of units (BBABB for a ratio of 4, BCACB for two outputs of 2), and interleaved otherwise (ABC for two outputs of 1). ``dummies`` units with gate, source and drain on the bulk close each end of both rows. An NMOS mirror sits in a 0.5 um p+ ring and a PMOS mirror in an n-well with a 1 um n+ ring unless ``ring`` is given.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - terminal
     - function
   * - ``in``
     - input current, into an NMOS mirror and out of a PMOS mirror
   * - ``out1``, ``out2``, ...
     - one output for each entry of ``ratios``
   * - ``vcasc``
     - cascode gates
   * - ``vss`` or ``vdd``
     - bulk, on the guard ring

Capacitor array
---------------

``capacitor_array(drawing, unit, assignment, capacitors, dummy_ring)`` draws square cap_cmim units of side ``unit`` in rows. ``assignment`` gives the rows from the top, one letter for each unit (``["ABBA", "BAAB"]``, or the same as ``"ABBA/BAAB"``), and ``capacitors`` names the capacitors by capital letters (``"AB"``). Every letter of the assignment must be one of them, every capacitor must have a unit, and the rows must be equally long. ``dummy_ring`` rings of dummy units surround the assignment, and both plates of every dummy are tied to ``vss``.

Each row of units has a channel below it with one Metal4 track for each plate net and a ``vss`` track on both sides of every plate track, so that every plate track has the same neighbours. The channel tracks lie on a 1 um pitch, wider than the other tracks of the library, because they run the width of the array. A top plate reaches its track by a TopMetal1 tap with a TopVia1, a Metal5 landing and a Via4, and a bottom plate by a Metal5 tab and a Via4. Metal3 columns left of the array join the tracks of each net. The MIM rules and the TopMetal1 and via rules are read from the kit's rule table. The unit must lie between 3.65 um, which holds both taps, and 75 um, the largest MIM area of the kit.

The drawn value of a capacitor is its unit count times 1.5 fF/um2 of area and 0.04 fF/um of edge, the kit's ``cmim_caspec`` and ``cmim_cpspec`` (``capacitors.drawn_capacitance``).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - terminal
     - function
   * - ``a_top``, ``a_bottom``
     - top plate (TopMetal1, the model's PLUS) and bottom plate (Metal5) of capacitor A, and so on for each letter
   * - ``vss``
     - both plates of every dummy unit

Segmented resistor
------------------

``segmented_resistor(drawing, w, length, count, dummies, ring)`` places ``count`` rppd segments of width ``w`` and length ``length`` side by side with 1 um of poly space, and joins them in series by Metal1 at alternate ends. ``dummies`` segments of the same size close each end, with both heads tied to a p+ substrate ring of width ``ring`` (0.5 um). W and the segment length must reach the kit's 0.5 um minimum and lie on the 5 nm grid.

The drawn value is ``count`` times 260 ohm/sq over the segment's squares plus 35 ohm um over W at each end (``resistors.drawn_resistance``). The kit's model widens the body by 6 nm twice, in its subcircuit and in the r3_cmc model, so the squares are counted over W + 12 nm.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - terminal
     - function
   * - ``a``, ``b``
     - ends, on the Metal1 heads of the first and the last segment
   * - ``vss``
     - substrate ring, which also ties the dummies

Schematics and refusals
-----------------------

``xschem/make_schematics.py`` draws every cell of the table in memory before it writes a schematic, so a table entry that the layout refuses stops the writer with the layout's own message and nothing is written. The rppd instances carry their drawn value as ``value``, because the kit's symbol gives the netlist for LVS a formula that KLayout cannot read.

Signed-off sizes
----------------

Every size is a cell of its own in ``layout/primitives.toml``, drawn by ``layout/primitives.py`` and described by a schematic in ``xschem/primitives`` that ``xschem/make_schematics.py`` writes from the same table. All of them pass drc, lvs and pex in ``signoff run signoff/primitives.toml``. The areas are the bounding boxes from that run.

.. list-table::
   :header-rows: 1
   :widths: 32 48 20

   * - cell
     - size
     - area (um2)
   * - guard_nmos_10x6
     - 10 x 6 um box, 0.5 um ring, NMOS 2/1 um
     - 78.1
   * - guard_nmos_20x12
     - 20 x 12 um box, 1 um ring, NMOS 4/2 um in two fingers
     - 310.2
   * - guard_pmos_10x6
     - 10 x 6 um box, 1 um ring, PMOS 2/1 um
     - 105.8
   * - guard_pmos_20x12
     - 20 x 12 um box, 1.5 um ring, PMOS 4/2 um in two fingers
     - 363.5
   * - guard_sub_10x6
     - 10 x 6 um box, 1 um rings, NMOS 2/1 um
     - 197.1
   * - guard_sub_20x12
     - 20 x 12 um box, 1.5 um rings, NMOS 4/2 um in two fingers
     - 568.7
   * - tgate_n4_p8
     - NMOS 4/0.45 um and PMOS 8/0.4 um, two fingers each (the track-and-hold switch)
     - 117.3
   * - tgate_n2_p4
     - NMOS 2/0.45 um and PMOS 4/0.4 um, one finger each
     - 101.0
   * - pair_n_w2_l1_f4_abba
     - NMOS, L 1 um, four 2 um fingers a device, ABBA, one dummy each end (8/1 um a device)
     - 237.3
   * - pair_n_w1_l2_f4_abbaabba
     - NMOS, L 2 um, four 1 um fingers a device, ABBAABBA, one dummy each end (4/2 um a device)
     - 308.2
   * - pair_p_w2_l1_f4_abba
     - PMOS, L 1 um, four 2 um fingers a device, ABBA, two dummies each end (8/1 um a device)
     - 376.4
   * - mirror_n_r4
     - NMOS, mirror 2/2 um and cascode 2/1 um a unit, one output of ratio 4 (BBABB), one dummy each end (the track-and-hold bias, 10 uA in and 40 uA out)
     - 423.1
   * - mirror_p_r2_r2
     - PMOS, mirror 4/2 um and cascode 4/1 um a unit, two outputs of ratio 2 (BCACB), one dummy each end
     - 640.9
   * - res_w1_l9p5_s2
     - rppd, W 1 um, two segments of 9.5 um, one dummy each end, drawn 5021 ohm (a battery resistor)
     - 120.9
   * - res_w1_l10p1_s3
     - rppd, W 1 um, three segments of 10.1 um, drawn 7995 ohm (R1)
     - 153.3
   * - res_w1_l28p9_s20
     - rppd, W 1 um, twenty segments of 28.9 um, drawn 149.9 kohm (R2)
     - 1462.9
   * - cap_u10p5_abba_baab
     - two capacitors of four 10.5 um units, ABBA over BAAB, one dummy ring, drawn 668.2 fF each (Cc)
     - 7282.1
   * - cap_u12p9_ab_ba
     - two capacitors of two 12.9 um units, AB over BA, one dummy ring, drawn 503.4 fF each (C_coc)
     - 6469.8

Figures
-------

The figures below come from ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the extracted netlists, at the three corners of the specification. The resistances and capacitances are the values that the benches of the same run printed beside their errors, in ``build/signoff/primitives/spec/BENCH/CORNER/run.log``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - figure
     - cell
     - tt
     - slow
     - fast
     - limit
   * - on-resistance at mid-supply (ohm)
     - tgate_n4_p8
     - 649
     - 1254
     - 375
     - at most 2000
   * - gate-voltage offset at 10 uA, mean and 3 sigma of 40 samples (mV)
     - pair_n_w2_l1_f4_abba
     - -1.13 +- 10.62
     -
     -
     - reported
   * - ratio error at 10 uA, output at mid-supply (%)
     - mirror_n_r4, out1
     - 0.141
     - 0.092
     - 0.268
     - within +-1
   * - ratio error at 10 uA, output at mid-supply (%)
     - mirror_p_r2_r2, out1 and out2
     - 0.0050
     - 0.0043
     - 0.0066
     - within +-1
   * - resistance (ohm), and error against the drawn value (%)
     - res_w1_l9p5_s2
     - 5024.2, 0.055
     - 5611.0, 11.74
     - 4501.6, -10.35
     - reported
   * - resistance (ohm), and error against the drawn value (%)
     - res_w1_l10p1_s3
     - 7999.1, 0.056
     - 8936.0, 11.78
     - 7165.0, -10.38
     - reported
   * - resistance (ohm), and error against the drawn value (%)
     - res_w1_l28p9_s20
     - 149932, 0.023
     - 168017, 12.09
     - 133878, -10.69
     - reported
   * - capacitance of A and B (fF), and error against the drawn value (%)
     - cap_u10p5_abba_baab
     - 735.8 and 739.1, 10.11 and 10.60
     - 802.2 and 805.5, 20.05 and 20.54
     - 669.5 and 672.8, 0.19 and 0.68
     - reported
   * - capacitance of A and B (fF), and error against the drawn value (%)
     - cap_u12p9_ab_ba
     - 557.9 and 560.6, 10.84 and 11.38
     - 608.0 and 610.8, 20.79 and 21.34
     - 507.9 and 510.6, 0.90 and 1.44
     - reported

The crossings that the specification's ranges also allow were run once on the extracted netlist of tgate_n4_p8 with ``signoff sim signoff/primitives.toml switch``, giving 713 ohm at ss, 3.0 V and -40 C (``--corner slow --at temp=-40``) and 879 ohm at ff, 3.0 V and 125 C (``--corner fast --at temp=125 --at vdd=3.0``). The slow corner remains the worst case.

The switch bench holds ``a`` at vdd/2 + 5 mV and ``b`` at vdd/2 - 5 mV with the gate closed, and divides the 10 mV by the current. The tt figure is half of the 1.30 kohm that "Kit and tool notes", section Figures measured with the kit's models, gives for a gate of half the width, as expected for two such gates in parallel. The pair bench feeds 10 uA into each drain of a diode-connected pair and prints the difference of the two gate voltages. Without mismatch it reads below 1 nV at every corner, so the spread is the devices' own mismatch.

The mirror bench feeds the corner's reference current into the input of each mirror through a 0 V source, biases ``vcasc`` from the same current in a diode of a quarter of the mirror's W/L (NMOS 0.5/2 um, PMOS 1/2 um), holds every output at vdd/2 and prints the output current against the ratio times the measured input current. The NMOS error is the larger, because its input cascode drain sits at the gate voltage of the mirror, 1.06 V at tt in a run of the deck on the schematic netlists, and its output cascode at 1.65 V. The two crossings were run once on the extracted netlists with ``signoff sim signoff/primitives.toml mirror``, giving at most 0.167 % at ss, 3.0 V and -40 C (``--corner slow --at temp=-40``) and 0.122 % at ff, 3.0 V and 125 C (``--corner fast --at temp=125 --at vdd=3.0``), both from mirror_n_r4. No mismatch run has been made on the mirrors.

The resistor bench puts 0.1 V across each resistor with ``b`` and the substrate grounded. The resistor cells are extracted with wire resistance (``parasitics = "rc"`` in ``signoff/primitives.toml``). Magic extracts each segment with its drawn W and L, so at tt the error is the resistance of the Metal1 joints and heads, and at slow and fast it is mostly the kit's corner spread of the sheet resistance (286 and 234 ohm/sq) with the temperature coefficient. The capacitor bench drives one top plate at a time with 1 V at 1 MHz and grounds every other terminal, so each reading holds the capacitor, its wiring and the coupling of its top plate to the grounded rest. At tt the wiring adds about 10 %, most of it the coupling of the top-plate tracks to the ``vss`` tracks beside them, and B, whose tap crosses more of the channel, reads about 0.5 % above A. The slow and fast corners add the kit's 1.1 and 0.9 of the MIM capacitance.

Kit LVS
-------

``make kit-lvs`` runs the kit's KLayout LVS deck (``run_lvs.py`` in deep mode) on every cell of the table as a second view beside signoff's own LVS. Its schematic is the netlist that xschem writes for LVS (``set lvs_netlist 1``), in ``build/lvs``. The deck exits 0 whether or not the netlists match, so ``ortho_track.kitlvs`` reads its outcome line and fails a cell on a mismatch, on a missing outcome, on a missing file, on a crash or after 600 s. All 18 listed cells match, in about 35 s with two cells at a time. ``make test`` runs it before the sign-off.
