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

``common_centroid_pair(drawing, kind, w, l, fingers, pattern, dummies, ring, sources)`` places one PCell segment for each letter of ``pattern`` and ``dummies`` segments of the same size at both ends. Each device has ``fingers`` gate fingers of width ``w``, shared equally among its segments, so its total width is ``w`` times ``fingers``. The pattern must hold as many A as B and give both one centroid (ABBA, ABBAABBA), and ``fingers`` must be a multiple of the count of A. The ring is 0.5 um wide around an NMOS pair and 1 um around a PMOS pair unless ``ring`` is given. Sources join on track ``s``, drains on ``da`` and ``db``, gates on ``ga`` and ``gb``. The tracks above the row run bulk, ``da``, ``s``, ``db``, bulk and those below run bulk, ``ga``, ``gb``, bulk, so that both drains and both gates have the same neighbours. The dummies have gate, source and drain on the bulk tracks next to the row, and every bulk track is tied to the guard ring at both of its ends. In the extraction of pair_n_w2_l1_f4_abba by ``signoff run signoff/primitives.toml``, da and db carry 7.97 and 8.11 fF of wiring capacitance, ga and gb 9.85 and 9.95 fF, and the capacitance between da and db is 0.04 fF. An NMOS pair sits in a p+ ring (bulk ``vss``) and a PMOS pair in an n-well with an n+ ring (bulk ``vdd``).

With ``sources="split"`` each device keeps its own source track, ``sa`` for A and ``sb`` for B, for a degenerated pair whose sources go to separate tails and to the two ends of a resistor (M1 and M2 of the track-and-hold). The tracks above the row then run bulk, ``da``, ``sa``, ``sb``, ``db``, bulk, so that each source lies between its own drain and its twin's source and both sources, like both drains, have the same neighbours. The segments of A and B are separate PCells, so no diffusion is shared between the two sources. In the extraction of pair_n_w4_l1_f4_abba_split by ``signoff extract signoff/primitives.toml``, sa and sb carry 10.14 and 9.72 fF of wiring capacitance, da and db 8.41 and 8.70 fF, and ga and gb 11.02 and 11.12 fF. Each drain couples 4.0 to 4.1 fF to its own source and the two sources couple 4.12 fF to each other, while a drain couples 0.04 to 0.07 fF to the other device's source. A value of ``sources`` other than ``shared`` or ``split`` is refused.

Matched rows
------------

``matched_rows(drawing, kind, rows, dummies, ring, top_nets, bottom_nets)`` places rows of unit devices of one kind side by side inside one guard ring, each row with ``dummies`` units at both ends. A row is ``(w, l, fingers, units)``: every unit is one PCell of ``fingers`` fingers of width ``w``, and a dictionary gives its source, drain and gate nets. A schematic device of W and ng is drawn as one or more units in parallel, which LVS merges, so the units of several devices can be interleaved in one row (the tail sources of the track-and-hold's first stage, or a bias mirror). Every source and drain net gets a Metal2 track above the rows and every gate net one below, in the order of ``top_nets`` and ``bottom_nets`` when given, which must name exactly the nets of the rows. A diode-connected device has its drain above and its gate below, and the two tracks are joined by the cell that places the rows. ``dummies`` may be 0 for the rows of a logic gate, whose devices need no matching. In a table a unit is written ``"source drain gate"``.

Assembly of cells
-----------------

A cell of a block is drawn by placing primitives and joining their nets (``ortho_track.assembly``). Every primitive returns the pieces of metal that a level above may reach: each signal track across the inside of its ring, each resistor head and the labelled ring side of its bulk. ``Assembly.place`` puts a child at a given corner, optionally mirrored, and maps each of its terminals to a net of the cell. The labels of the child are removed, so that only the top cell names nets and an open between two pieces cannot be hidden by a shared label. ``Assembly.route`` joins the pieces of each net on one Metal3 column with a Via2 on each Metal2 piece, or a Via1, a Metal2 pad and a Via2 on a Metal1 piece. Where no column crosses every piece, each piece gets a Metal3 stub up to a Metal4 trunk of its own in a channel above the children. A column keeps its space to every Metal3 shape, and a pad to every Metal2 shape of the children. Every port is labelled on Metal3, and its column runs up to the channel, so that a finished cell can be placed in another (``Assembly.placed``) and its ports carried on to trunks there. ``ortho_track.blocks`` reads the cell's ports and its children from ``layout/track_hold/NAME.toml``.

The whole track-and-hold needed more of the assembly, each with its tests in ``tests/test_assembly.py``. ``place(..., flip=True)`` turns a child upside down, so that its ports face down. ``route(channel=..., ceiling=...)`` puts the trunks in a channel between children that lie below and above it; the columns of the children above reach down to their trunks, and a trunk above the ceiling fails. With ``packed=True`` trunks whose spans keep their space share a track, and the children's own Metal3 columns are all carried on to their trunks before any new column is placed. ``bands`` gives a net the tracks that its trunk may take (the phases and the held nets of the block keep apart from the others this way), and a net in ``whole`` takes its whole band as one wide trunk (the supplies, three tracks wide). ``prefer(net, piece)`` names the x that a piece's column should take where it is free. Nets listed as ``named`` get a text label without a pin where they are routed, for probes after extraction. A trunk with a single stub is stretched to Metal4's least area. The transmission gate now offers its whole a, b and gate tracks as pieces, so that a column may land anywhere along them.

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

Each row of units has a channel below it with a place for one Metal4 track of each plate net and a ``vss`` track on both sides of every plate track, so that every plate track has the same neighbours. A plate net's track is drawn only in the channels of rows that hold one of its units, and it ends at its last tap. The ``vss`` tracks between the plate tracks run as far as the longest plate track of their channel, and the ``vss`` track of the dummy taps runs the width of the array. The channel tracks lie on a 1 um pitch, wider than the other tracks of the library. Every micron of a plate track beside its shields loads the plate, which matters where a plate sits on a node with little capacitance of its own, such as the node between Rc and Cc of the track-and-hold. In cap_u10p5_abba_baab, tracks across every channel and the full width of the array gave 47.2 fF from the top plate of A to ``vss`` and 8.9 fF to the substrate. With the tracks cut back as described they give 15.8 and 5.7 fF. Both figures come from ``signoff extract signoff/primitives.toml cap_u10p5_abba_baab``, before and after commit 69df2a1. A 1.5 um pitch was also extracted once and took the top plate down to 10.1 and 6.4 fF, for about 16 um more height of the array, and was not kept. A top plate reaches its track by a TopMetal1 tap with a TopVia1, a Metal5 landing and a Via4, and a bottom plate by a Metal5 tab and a Via4. Metal3 columns left of the array join the tracks of each net. The MIM rules and the TopMetal1 and via rules are read from the kit's rule table. The unit must lie between 3.65 um, which holds both taps, and 75 um, the largest MIM area of the kit.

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
   * - pair_n_w4_l1_f4_abba_split
     - NMOS, L 1 um, four 4 um fingers a device, ABBA, one dummy each end, split sources (16/1 um a device, M1 and M2 of the track-and-hold)
     - 297.2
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
     - 6693.2
   * - cap_u12p9_ab_ba
     - two capacitors of two 12.9 um units, AB over BA, one dummy ring, drawn 503.4 fF each (C_coc)
     - 5996.7

Figures
-------

The figures below come from ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the extracted netlists, at the three corners of the specification, in the ``.ci/run`` of commit ce1d98f on a clean clone with an empty HOME. The resistances and capacitances are the values that the benches of the same run printed beside their errors, in ``build/signoff/primitives/spec/BENCH/CORNER/run.log``.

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
     - 697.9 and 700.4, 4.45 and 4.81
     - 764.4 and 766.8, 14.39 and 14.75
     - 631.6 and 634.1, -5.47 and -5.11
     - reported
   * - capacitance of A and B (fF), and error against the drawn value (%)
     - cap_u12p9_ab_ba
     - 522.5 and 524.3, 3.81 and 4.15
     - 572.7 and 574.4, 13.77 and 14.11
     - 472.5 and 474.2, -6.13 and -5.78
     - reported

The crossings that the specification's ranges also allow were run once on the extracted netlist of tgate_n4_p8 with ``signoff sim signoff/primitives.toml switch``, giving 713 ohm at ss, 3.0 V and -40 C (``--corner slow --at temp=-40``) and 879 ohm at ff, 3.0 V and 125 C (``--corner fast --at temp=125 --at vdd=3.0``). The slow corner remains the worst case.

The switch bench holds ``a`` at vdd/2 + 5 mV and ``b`` at vdd/2 - 5 mV with the gate closed, and divides the 10 mV by the current. The tt figure is half of the 1.30 kohm that "Kit and tool notes", section Figures measured with the kit's models, gives for a gate of half the width, as expected for two such gates in parallel. The pair bench feeds 10 uA into each drain of a diode-connected pair and prints the difference of the two gate voltages. Without mismatch it reads below 1 nV at every corner, so the spread is the devices' own mismatch.

The mirror bench feeds the corner's reference current into the input of each mirror through a 0 V source, biases ``vcasc`` from the same current in a diode of a quarter of the mirror's W/L (NMOS 0.5/2 um, PMOS 1/2 um), holds every output at vdd/2 and prints the output current against the ratio times the measured input current. The NMOS error is the larger, because its input cascode drain sits at the gate voltage of the mirror, 1.06 V at tt in a run of the deck on the schematic netlists, and its output cascode at 1.65 V. The two crossings were run once on the extracted netlists with ``signoff sim signoff/primitives.toml mirror``, giving at most 0.167 % at ss, 3.0 V and -40 C (``--corner slow --at temp=-40``) and 0.122 % at ff, 3.0 V and 125 C (``--corner fast --at temp=125 --at vdd=3.0``), both from mirror_n_r4. No mismatch run has been made on the mirrors.

The resistor bench puts 0.1 V across each resistor with ``b`` and the substrate grounded. The resistor cells are extracted with wire resistance (``parasitics = "rc"`` in ``signoff/primitives.toml``). Magic extracts each segment with its drawn W and L, so at tt the error is the resistance of the Metal1 joints and heads, and at slow and fast it is mostly the kit's corner spread of the sheet resistance (286 and 234 ohm/sq) with the temperature coefficient. The capacitor bench drives one top plate at a time with 1 V at 1 MHz and grounds every other terminal, so each reading holds the capacitor, its wiring and the coupling of its top plate to the grounded rest. At tt the wiring adds about 4 %, most of it the coupling of the top-plate tracks to the ``vss`` tracks beside them, and B, whose tap crosses more of the channel, reads about 0.35 % above A. Before the plate tracks were cut back to the rows that use them, the wiring added about 10 % at tt (735.8 and 739.1 fF for cap_u10p5_abba_baab). The slow and fast corners add the kit's 1.1 and 0.9 of the MIM capacitance.

Geometry check
--------------

``python -m ortho_track.geometry_check [--table layout/primitives.toml] GDS ...`` checks every cell of a GDS whose name is a cell of the table against the entry that drew it, and ignores other cells, so a block's GDS is checked through the primitive cells it holds. It prints one line for each cell and exits 1 on any failure. ``make geometry-check`` runs it on every built cell, and ``make test`` runs it before the sign-off.

The check flattens each cell and reads Activ, pSD, NWell, GatPoly, Cont, PolyRes and MIM by the kit's layer numbers. A p+ ring is Activ under pSD outside an n-well, and an n+ ring is Activ without pSD inside an n-well. A ring is closed when its merged Activ has a hole, and it counts only when it carries contacts. The devices are the MOS gates (GatPoly over source and drain diffusion), the rppd bodies (PolyRes) and the MIM plates. A row is a band of segments (the diffusion of one PCell, one resistor body or one MIM unit) sorted along x, and the two rows of a mirror, which lie side by side, are told apart by their gate lengths.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - primitive
     - rings that must close around every device
     - rows
   * - guard ring
     - p+ (``nmos``), n+ (``pmos``), or p+ and n+ (``substrate``)
     - one segment of ``fingers`` gates
   * - transmission gate
     - p+ around the NMOS, n+ around the PMOS
     - one segment of each kind
   * - common-centroid pair
     - p+ (NMOS) or n+ (PMOS)
     - ``pattern`` plus ``dummies`` segments at each end
   * - cascoded mirror
     - p+ (NMOS) or n+ (PMOS)
     - mirror row and cascode row, each with ``dummies`` units at each end
   * - segmented resistor
     - p+
     - ``count`` plus ``dummies`` bodies at each end
   * - capacitor array
     - none
     - every row of the assignment and of the dummy ring, with its full count of units

A cell fails when a device lies in no closed ring of a kind it needs, when a kind has no device at all, when a row holds fewer or more segments than the table draws, or when a MOS segment has the wrong finger count. For a short row the check names the end with the wider clearance to the ring or to the neighbouring row as the end that lacks a dummy, or reports a gap inside the row. A missing, empty or unreadable GDS, a GDS with no cell of the table and a table entry that the check cannot read all fail.

The check knows a ring by its diffusion and contacts only. A ring whose Metal1 is cut, or a dummy whose gate is not tied, is not found, and a segment that the table does not draw is found only by the count of its row.

Two faults of ``signoff/primitives.toml`` damage a copy of the built cells. ``tests/faults/delete_ring.py`` deletes the guard ring of mirror_n_r4 (its Activ, pSD and Metal1 ring and the contacts on it), and ``tests/faults/delete_dummy.py`` deletes the outer dummy at the left end of pair_p_w2_l1_f4_abba, which keeps one dummy there. The command of both is ``make -o layouts geometry-check``, so the damaged GDS is checked as it is and not rebuilt. In the CI run of commit a372235 named below, both were caught, with the lines ``mirror_n_r4: 14 of 14 nmos devices lie in no closed p+ ring`` and ``pair_p_w2_l1_f4_abba: pmos row 1 holds 7 of 8 segments with 2 dummies at each end; the gap is at the left end``. The unit tests check 17 more edits from ``tests/cases/geometry_check.toml``, a dummy at either end and inside a row, each ring kind deleted, a ring cut open and a ring without contacts, on cells built at test time.

Rule measurements
-----------------

``python -m ortho_track.rules GDS ...`` measures two rules of the kit on the top cell of each GDS and prints one line for each rule and layout, then the worst figure of each rule over all layouts. It exits 1 when a rule is broken or a file cannot be measured. ``make rules`` runs it on every built cell and keeps the output in ``build/rules.txt``.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - rule
     - requirement
     - figure
   * - LU.b
     - every part of an N+ area outside a well lies within 20 um of a substrate tie
     - largest distance
   * - M1.e, M1.f
     - 0.22 um beside Metal1 wider than 0.3 um, and 0.6 um beside Metal1 wider than 10 um, over a parallel run above 1 um and 10 um
     - least margin
   * - M2.e to M5.e, M2.f to M5.f
     - 0.24 um beside Metal2 to Metal5 wider than 0.39 um, and 0.6 um beside them wider than 10 um, over a run above 1 um and 10 um
     - least margin
   * - TM2.bR
     - 5 um beside TopMetal2 wider than 5 um over a run above 50 um
     - least margin

The values are read from the rule table of the kit's KLayout DRC deck (keys ``LU_b``, ``M1_e``, ``M1_e_w``, ``M1_e_cr``, and so on to ``TM2_bR_cr``). An N+ area is Activ without pSD or nSD.block, outside NWell and PWell.block, and a tie is Activ under pSD outside the same wells, as the deck derives them. The distance is found by growing the ties by a 256-sided polygon inside a circle until they cover every N+ area, so it reads at most 0.008 % long (1.5 nm at 20 um) and never short. A wide shape is what remains of a metal after shrinking and growing it by half the width, so a line exactly as wide as the limit is not wide. Spaces are measured from every shape of the metal to the wide shapes, without shielding, where the facing edges project on each other by more than the run. A layout with no N+ area or no wide shape reports so, and a space is looked for up to 1 um beyond the rule's value.

The unit tests build every case of ``tests/cases/rules`` at test time, with a width, a run and a space just inside and just past each limit, a tie 19.995 and 20.005 um away along an axis and 19.990 and 20.011 um away on a diagonal, and the worst of two values in both orders. A kit without a needed layer, a rule missing from the deck's table, an empty, unreadable or missing file and a file with two top cells fail.

Own checks on the built cells
-----------------------------

The figures below come from ``.ci/run`` on a fresh clone of commit a372235 with an empty HOME (``build/geometry-check.txt`` and ``build/rules.txt``). All 18 cells passed the geometry check and both rules.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - figure
     - value
     - cell
   * - largest N+ to tie distance (LU.b)
     - 6.000 um
     - guard_nmos_20x12 and guard_sub_20x12; 4.915 um in mirror_n_r4, 4.615 um in pair_n_w2_l1_f4_abba
   * - least margin of M1.e
     - +0.460 um (0.68 um space)
     - the three resistors; +0.620 um in the NMOS pairs, mirror_n_r4 and both gates
   * - least margin of M5.e and M5.f
     - +0.760 and +0.400 um (1.0 um between MIM bottom plates)
     - both capacitor arrays

No listed cell has a Metal2 to Metal4 shape wider than 0.39 um, a Metal1 shape wider than 10 um or any TopMetal2. The PMOS cells, the resistors and the capacitor arrays have no N+ area outside a well.

The kit's DRC deck, run by ``signoff run signoff/primitives.toml``, found no violation of LU.b, M1.e to M5.f or TM2.bR in any listed cell, which agrees with the own script. On the generated cases the two disagree, because the deck is weaker in two ways. LU.b in the deck grows the ties by 20 um and flags only N+ areas that do not touch the grown ties, so an area whose far end lies past 20 um passes (cases tie_outside and diagonal_outside). Its wide-metal checks are shielded, and in a run of the deck with the tables latchup, metal1, metaln and topmetal2 on every case they did not flag two wide lines closer than the rule or a notch of one wide shape (cases m1e_two_wide_space_past_limit, m2f_two_wide_space_past_limit, tm2_two_wide_space_past_limit and m3e_notch_past_limit). The other 44 of the 50 cases gave the same verdict in both. The deck remains the sign-off.

Kit LVS
-------

``make kit-lvs`` runs the kit's KLayout LVS deck (``run_lvs.py`` in deep mode) on every cell of the table as a second view beside signoff's own LVS. Its schematic is the netlist that xschem writes for LVS (``set lvs_netlist 1``), in ``build/lvs``. The deck exits 0 whether or not the netlists match, so ``ortho_track.kitlvs`` reads its outcome line and fails a cell on a mismatch, on a missing outcome, on a missing file, on a crash or after 600 s. All 18 listed cells match, in about 35 s with two cells at a time. ``make test`` runs it before the sign-off.
