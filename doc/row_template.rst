Always-on row template
======================

Every always-on cell is drawn on one template, so that any two cells abut in
either flip and a row of them forms continuous rails, NWell, pSD and
ThickGateOx. The template has the footprint of the kit's ``CoreSite``, because
OpenROAD places a second site in one die only when it has CoreSite's width and
a whole multiple of its height.

The height was confirmed by drawing ``twg_hvinv_1`` first. A minimum hv
inverter fits in 3.78 µm, so the row is single-height and the double-height
fallback (7.56 µm, VSS, VDD and VSS rails) is not needed.

Site and rails
--------------

All heights are measured from the centre of the VSS rail, which is the lower
cell edge.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Property
     - Value
     - Reason
   * - SITE ``twg_aon``
     - 0.48 µm by 3.78 µm, CLASS CORE, SYMMETRY Y
     - CoreSite's footprint (``lef/twg_aon_site.lef``)
   * - cell width
     - whole number of sites
     - checked by the layout framework before anything is drawn
   * - Metal1 rails
     - 0.44 µm, centred on the cell edges (VSS from −0.22 to 0.22 µm, VDD
       from 3.56 to 4.00 µm)
     - the kit's rail width, so a VSS rail shared with a kit row lines up
   * - ThickGateOx
     - 0.45 to 3.33 µm, across the full cell width
     - TGO.b (0.27 µm) to the kit's substrate ties, which reach 0.15 µm past
       the VSS edge, and TGO.e (0.86 µm) between two rows flipped about a
       shared rail (0.90 µm)
   * - nMOS gates
     - 0.79 to 1.15 µm (at most 0.36 µm wide)
     - TGO.c (0.34 µm) inside the oxide
   * - NWell
     - 1.77 to 4.17 µm, across the full cell width
     - NW.d1 (0.62 µm) above the nMOS Activ, and NW.e (0.24 µm) around the
       VDD tie as in the kit's cells
   * - pMOS gates
     - 2.39 to 2.99 µm (at most 0.60 µm wide)
     - NW.c1 (0.62 µm) inside the NWell, TGO.c (0.34 µm) inside the oxide
   * - pSD
     - 1.95 to 3.45 µm, across the full cell width
     - pSD.i1 (0.40 µm) around the pMOS gates, pSD.j1 (0.40 µm) from the
       nMOS gates, pSD.d1 to the VDD tie

The nMOS and pMOS gates therefore share 0.96 µm of height. Wider devices are
drawn as fingers.

Magic derives ThickGateOx and pSD from the hv devices when it writes GDS. The
template adds both bands as mask hints over the full width. The derived
oxide around a device can reach up to 0.12 µm past the left or right cell
edge, which merges with the neighbour's band in a row.

A one-site filler carries only 0.48 µm of oxide, below TGO.f (0.86 µm) on its
own. It is legal in a row, where its oxide merges with its neighbours', and a
routed block must fill every gap in an always-on row.

Pins and tracks
---------------

Signal pins are on Metal1 inside the cell, between the rails. The kit's
tracks are horizontal on Metal1 (pitch 0.42 µm) and vertical on Metal2 (pitch
0.48 µm, offset 0). The VDDV pin of a header switch is a horizontal Metal2
bar over the drains, from 1.85 to 2.15 µm.

Abstracts
---------

The LEF abstract of a cell is written by Magic's ``lef write`` in the same run
that writes its layout and GDS, and follows the form of the kit's
``sg13g2_stdcell`` abstracts. Each pin holds all the metal of its net, and
metal on no pin is written as OBS. The ``-nomaster`` option leaves GatPoly
out, so the gates behind an input pin appear neither in the pin nor in OBS,
as in the kit's cells. The VDD and VSS rails are ports of shape abutment and
are written with ``SHAPE ABUTMENT``. The VDDV pin of a header switch has no
SHAPE, because its Metal2 bar stops short of both cell sides and is joined by
a strap from the block rather than by abutment.

Magic cannot write two parts of the kit's form. It heads every file with
NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and OpenROAD reports when
it reads the file, and it writes ANTENNAGATEAREA and ANTENNADIFFAREA without
a layer. A short step of the layout framework runs right after ``lef write``.
It drops the NOWIREEXTENSIONATPIN line and repeats each antenna area once for
every metal layer of the pin, as in the kit's
``ANTENNAGATEAREA 0.2418 LAYER Metal1 ;``. The step fails, and deletes the
file, when Magic's output is not one whole macro of the cell or a pin has a
shape on a layer other than metal or via, so a failed write leaves no LEF
behind. No ANTENNAMODEL is written, so readers take the default OXIDE1, the
only model in the kit's technology LEF. The kit's antenna deck makes no
difference between thin and thick gates either.

Taps
----

Always-on cells carry no ties. ``twg_tap`` (two sites) holds a thin-oxide
substrate tie under VSS (Activ −0.15 to 0.15 µm across the cell) and a
thin-oxide NWell tie under VDD (Activ 3.63 to 3.93 µm, 0.24 to 0.72 µm in x).
Both ties stay 0.30 µm clear of the oxide (TGO.b), and the NWell tie keeps
NW.e (0.24 µm) at the cell sides. Every Activ must lie within 20 µm of a tie
of its well (LU.a, LU.b), so taps stand at most 36 µm apart.

Header switches
---------------

A header has no nMOS, so its pMOS fingers run over the full cell height. The
unit is one finger of ``sg13_hv_pmos``, 1.98 µm wide with L 0.40 µm.
``twg_hdrsw_1`` holds 4 units and ``twg_hdrsw_4`` holds 16, so the two keep a
ratio of 1 to 4. The gates are joined by a poly bar under the Activ, which is
contacted to the Metal1 SLEEP pin. The sources run up to VDD on Metal1, and
each drain has a Via1 to the Metal2 VDDV bar.

At its sides a header keeps the template's NWell, pSD and ThickGateOx edges,
so a neighbour in the row sees the same edges as beside any other always-on
cell. More than 0.465 µm from either side the three layers come down toward
VSS as far as a row across the rail allows. That row can be an always-on row,
flipped, or a row of kit cells, whose substrate ties reach 0.15 µm and whose
tie implant reaches 0.18 µm past the rail centre.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Property
     - Value
     - Reason
   * - lowered NWell
     - from 0.39 µm
     - NW.f (0.24 µm) to the substrate ties across the rail
   * - lowered ThickGateOx
     - from 0.43 µm
     - TGO.e (0.86 µm) to the oxide of a header flipped about the rail,
       TGO.b (0.27 µm) to the substrate ties
   * - lowered pSD
     - from 0.49 µm
     - pSD.b (0.31 µm) to the implant of the kit's ties
   * - sides of the lowered bands
     - 0.465 µm inside each cell side
     - NW.d1 (0.62 µm) to the hv nMOS of a neighbour, which start 0.155 µm
       inside its side
   * - pMOS Activ
     - 1.01 to 2.99 µm, at least 1.085 µm inside each cell side
     - NW.c1 (0.62 µm) inside the lowered NWell, and the template's pMOS
       band at the top
   * - SLEEP pin
     - Metal1, 0.50 to 0.80 µm
     - over the gate bar, between the VSS rail and the Activ and inside the
       lowered pSD
   * - VDDV pin
     - Metal2, 1.85 to 2.15 µm
     - over the middle of the drains

Magic grows the oxide only 0.27 µm around hv Activ, less than TGO.c needs at
the lower end of the gates, so the lowered oxide and pSD are written as mask
hints together with the template's bands. Magic 8.3.629 keeps only the first
rectangle of the second mask hint that a cell is given, so ``twg::mask_hints``
gives every hint twice.

The NWells of two headers flipped about VSS are 0.78 µm apart. Both are on
VDD, so NW.b (0.62 µm) applies. The kit's deck takes the NWell net from the
wiring, so the VDD rails of the two rows must be joined, as they are in
placed rows. Toward a kit row the header's
NWell keeps at least 1.985 µm from the kit's VDDV NWell, whose lowest edge is
1.595 µm past the rail (``sg13g2_dlhq_1``), so NW.b1 (1.8 µm) holds.

The two sides take 2.17 µm of every header, so gate width per area grows with
the number of units. With the areas of the cell table below,
``twg_hdrsw_1`` has 7.92 µm of gate in 21.773 µm² (0.364 µm/µm²) and
``twg_hdrsw_4`` has 31.68 µm in 58.061 µm² (0.546 µm/µm²).

Meeting a gated row
-------------------

An always-on row may meet a gated ``CoreSite`` row only along VSS, because
the other rail carries VDD in one and VDDV in the other. Along VSS, the kit's
substrate ties stay 0.30 µm from the oxide (TGO.b), and the two NWells, on
VDD and VDDV, are 3.52 µm apart (NW.b1, 1.8 µm).

signoff's abutment check places every pair of row cells side by side and
about both rails, whatever their site. Once the library holds a cell on
``CoreSite`` (``twg_rdff_1``), it also places kit cells beside every row cell,
so always-on cells meet kit cells and the gated flip-flop side by side, which
the rows never do. Those junctions break NW.d1, TGO.b, TGO.e, TGO.f, pSD.k,
NW.b and Cnt.b in the single rows and NW.c1, TGO.b, TGO.e and NW.b in the double
rows, and the items stay in ``signoff/pending`` as tool rows, with the
project's own check (section Abutment) in their place.
The routed block keeps a band of two rows between its domains, so no layout
checks an always-on row against a gated row along VSS yet. The macro, whose
always-on row shares the lower VSS rail of its gated rows, will be the first.

Gated double-height cell
------------------------

A cell that holds always-on devices in the gated domain is two ``CoreSite``
rows high, with VSS rails at both edges and the VDDV rail in the middle. Kit
cells abut it in the lower row (R0) and in the upper row (MX) on either side.
Its LEF has SYMMETRY Y only, so that the detailed placer starts it on R0
rows and never puts VDDV on a VSS rail. Heights are measured from the lower
VSS rail.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Property
     - Value
     - Reason
   * - SITE ``CoreSite``
     - 0.48 µm by 7.56 µm, CLASS CORE, SYMMETRY Y
     - two kit rows; the cell width is a whole number of sites
   * - Metal1 rails
     - 0.44 µm, VSS at 0 and 7.56 µm, VDDV at 3.78 µm
     - the kit's rails in both rows
   * - VDDV NWell
     - 1.77 to 5.79 µm over the logic, ending at the cell side
     - NW.d1 to the hv nMOS of an always-on cell beside it; a kit
       neighbour's NWell (1.74 µm, 0.24 µm past its side) merges with it
   * - VDDV tie
     - Activ 3.63 to 3.93 µm, 0.24 µm inside the ends of its NWell
     - NW.e; the tie stops where the VDDV NWell stops
   * - substrate ties
     - Activ from 0.15 µm below to 0.15 µm above each VSS rail, full width
     - as in the kit's cells, so the cell needs no tap
   * - VDD island
     - NWell 1.8 µm from every VDDV NWell and 0.39 to 7.17 µm high
     - NW.b1 to the cell's own well, to a kit neighbour's (so at least
       2.04 µm from the cell side) and to the rows across both rails; NW.f
       (0.24 µm) to the substrate ties under the rails
   * - ThickGateOx
     - 0.45 µm from both rails and at least 0.86 µm from both sides
     - TGO.b to the ties of the rows across and TGO.e (0.90 µm) to a
       cell's oxide across a rail; TGO.e to the oxide of another
       ``twg_rdff_1`` beside it in either flip
   * - VDD pin
     - Metal2, 0.26 µm wide, over the full height on a 0.48 µm track
     - one strap feeds a column; two tracks one site apart in rows above
       each other keep M2.b (0.21 µm)

The hv devices keep the always-on rules: hv nMOS 0.62 µm from every NWell
(NW.d1), hv pMOS and the island's tie 0.62 µm inside the island (NW.c1,
NW.e1) and every hv gate 0.34 µm inside the oxide (TGO.c). Magic grows the
oxide around a 0.6 µm wide hv device by up to 0.58 µm, past the band that
the cell asks for, so the hv nMOS beside the margin are 0.36 µm wide.

``twg::gated_cell`` draws the rails, the VDDV NWell and tie over the spans
it is given, the substrate ties and the VDD track, and refuses a width off
the site grid, a well narrower than NW.a and a track off the Metal2 pitch.
``twg::island`` and ``twg::oxide`` refuse an island or an oxide band that
breaks the spacings in the table. The transistors are drawn as strips of
diffusion with gates across (``twg::chain``) rather than from the kit's
generators, because devices in series share their diffusion.

In ``twg_rdff_1`` the lv flip-flop takes the left 8.10 µm: the slave latch,
the s2 inverter and the rb inverter in the lower row, the output inverter,
transmission gate, master latch and clock inverters in the upper row. The
balloon latch takes the rest, with the island from x 9.94 to 13.38 µm. The
island's pMOS sources and its tie meet on a Metal2 line over the left pMOS
strip, and one Metal2 bar at y 3.00 µm joins that line to the VDD track at
x 13.44 µm.

Metal2 in the cell is mostly vertical and short: s1, s2, cb and cp cross
the middle rail, and m1, m2, cp and rb join their nMOS and pMOS drains where
a Metal1 join would block the tracks between the rows of devices. Besides
the VDD bar, two short horizontal pieces join the two drain pairs of m2 over
its nMOS (y 7.15 to 7.35 µm) and step s2 across the middle rail. The signal pins are on Metal1, each over at least one Metal2 track.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Layer
     - Place
   * - D, CLK, Q
     - Metal1
     - upper row
   * - SAVE
     - Metal1
     - right of the balloon latch, lower row
   * - RESTORE
     - Metal1
     - lower row, between the slave latch and the balloon latch
   * - VDDV
     - Metal1
     - the middle rail, SHAPE ABUTMENT
   * - VDD
     - Metal2
     - the track at x 13.44 µm
   * - VSS
     - Metal1
     - both outer rails, two ports that the level above joins

Abutment
--------

``make abutment`` places the row cells beside the neighbours that their rows
allow and runs the kit's KLayout decks on the result
(``layout/abutment.py``). Cells are placed by the sizes of their abstracts,
and a layout whose outline overlaps a neighbour's fails as well.

The always-on array holds each ordered pair of always-on cells in each flip,
with a tap on either side of the pair. The rows below and above it, flipped
about VSS and VDD, hold the same pairs swapped. An always-on cell thus meets
each of the others across both rails, and meets itself where a pair repeats
one cell in one flip.

The gated array holds ``twg_rdff_1`` in both flips between two kit cells in
each of their flips, in both rows that it spans, and beside itself in each
pair of flips. Kit rows meet the first part across both VSS rails. The second
part meets the same pairs swapped across VSS, aligned above and one site to
the right below. The kit cells are ``sg13g2_dfrbpq_1``, ``sg13g2_inv_1``,
``sg13g2_fill_1`` and ``sg13g2_decap_4``, with the four whose NWell, GatPoly,
Metal1, Activ or Cont come nearest their sides (``sg13g2_slgcp_1``,
``sg13g2_and2_1``, ``sg13g2_o21ai_1`` and ``sg13g2_xor2_1``). Neither array
puts a kit cell in an always-on row or an always-on cell in a gated row, and
neither places an always-on row against a gated row along VSS.

Each array is checked by ``ihp-sg13g2.drc`` with its default rules and by
``sg13g2_maximal.drc``, both in deep mode. The kit's runner adds the second
deck unless told not to, and only that deck holds TGO.b, TGO.e, NW.c1, NW.d1
and pSD.k. Density rules are not run, because an array is not a finished
tile. The check fails on any violation, with a line that names the rule and
the two cells nearest it, and on a missing GDS or LEF, a deck that does not
finish, or a report that is missing or cannot be read.

signoff's abutment items come from the junctions described under "Meeting a
gated row", which no row holds. They are therefore listed as open items whose
reason starts with "tool:", and this check stands in for them.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Cell
     - Width (µm)
     - Area (µm²)
     - Devices
   * - ``twg_hvinv_1``
     - 1.44
     - 5.443
     - ``sg13_hv_nmos`` 0.36/0.45 µm, ``sg13_hv_pmos`` 0.60/0.40 µm
   * - ``sg13g2_inv_1`` (kit)
     - 1.44
     - 5.443
     - ``sg13_lv_nmos`` 0.74/0.13 µm, ``sg13_lv_pmos`` 1.12/0.13 µm
   * - ``twg_hdrsw_1``
     - 5.76
     - 21.773
     - ``sg13_hv_pmos``, 4 fingers of 1.98/0.40 µm (7.92 µm)
   * - ``twg_hdrsw_4``
     - 15.36
     - 58.061
     - ``sg13_hv_pmos``, 16 fingers of 1.98/0.40 µm (31.68 µm)
   * - ``twg_hvbuf_2``
     - 3.36
     - 12.701
     - hv inverter of one finger into an hv inverter of two, in one strip
   * - ``twg_slpdrv_4``
     - 4.80
     - 18.144
     - hv inverter of one finger into an hv inverter of four, in one strip
   * - ``twg_ftrsw_1``
     - 2.40
     - 9.072
     - two ``sg13_hv_nmos`` 0.36/0.45 µm in series (one device of two
       fingers), the shared diffusion labelled MID
   * - ``twg_tiehi``
     - 1.44
     - 5.443
     - diode-connected hv nMOS holding the gate of the hv pMOS pull-up low
   * - ``twg_tielo``
     - 1.44
     - 5.443
     - diode-connected hv pMOS holding the gate of the hv nMOS pull-down high
   * - ``twg_tap``
     - 0.96
     - 3.629
     - substrate and NWell ties
   * - ``twg_fill_1``, ``_2``, ``_4``
     - 0.48, 0.96, 1.92
     - 1.814, 3.629, 7.258
     - none
   * - ``twg_rdff_1``
     - 15.84
     - 119.750
     - 28 lv devices of the flip-flop, 16 hv devices of the balloon latch

The areas are those that ``signoff run signoff/twgate.toml`` reports
(``CELL.area_um2``). The hv inverter has the kit inverter's footprint, with
about half its device width, because the thick-oxide gates need 0.34 µm of
oxide on each side and longer channels.
