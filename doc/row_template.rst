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
bar over the drains, from 2.54 to 2.84 µm.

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

Meeting a gated row
-------------------

An always-on row may meet a gated ``CoreSite`` row only along VSS, because
the other rail carries VDD in one and VDDV in the other. Along VSS, the kit's
substrate ties stay 0.30 µm from the oxide (TGO.b), and the two NWells, on
VDD and VDDV, are 3.52 µm apart (NW.b1, 1.8 µm).

signoff's abutment check places every pair of always-on cells side by side
and about both rails. It does not place kit cells beside ``twg_aon`` cells,
and the routed block keeps a band of two rows between its domains, so no
layout checks this meeting yet. The macro, whose always-on row shares the
lower VSS rail of its gated rows, will be the first.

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
     - 3.84
     - 14.515
     - ``sg13_hv_pmos``, 4 fingers of 0.60/0.40 µm (2.40 µm)
   * - ``twg_hdrsw_4``
     - 13.44
     - 50.803
     - ``sg13_hv_pmos``, 16 fingers of 0.60/0.40 µm (9.60 µm)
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

The header's unit is one pMOS finger of the full pMOS height, 0.60 µm wide,
and ``twg_hdrsw_1`` holds four of them. Its gates are joined by a poly bar
below the Activ, where the template's nMOS band is free.

The areas are those that ``signoff run signoff/twgate.toml`` reports
(``CELL.area_um2``). The hv inverter has the kit inverter's footprint, with
about half its device width, because the thick-oxide gates need 0.34 µm of
oxide on each side and longer channels.
