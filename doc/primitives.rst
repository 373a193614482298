Primitives
==========

The primitives are Python functions in ``ortho_track.primitives``. Each draws into a klayout.db layout, places the kit's SG13_dev PCells with string parameters and returns a ``Placed`` object that holds the new cell and a dictionary of its terminals. A terminal names its metal and the box of its pin, in the cell's own coordinates in um. Every terminal carries a pin shape and a text label on that metal, so a cell can be checked alone or wired from a level above.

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

Figures
-------

The figures below come from ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the extracted netlists, at the three corners of the specification.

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

The crossings that the specification's ranges also allow were run once on the extracted netlist of tgate_n4_p8 with ``signoff sim signoff/primitives.toml switch``, giving 713 ohm at ss, 3.0 V and -40 C (``--corner slow --at temp=-40``) and 879 ohm at ff, 3.0 V and 125 C (``--corner fast --at temp=125 --at vdd=3.0``). The slow corner remains the worst case.

The switch bench holds ``a`` at vdd/2 + 5 mV and ``b`` at vdd/2 - 5 mV with the gate closed, and divides the 10 mV by the current. The tt figure is half of the 1.30 kohm that "Kit and tool notes", section Figures measured with the kit's models, gives for a gate of half the width, as expected for two such gates in parallel. The pair bench feeds 10 uA into each drain of a diode-connected pair and prints the difference of the two gate voltages. Without mismatch it reads below 1 nV at every corner, so the spread is the devices' own mismatch.
