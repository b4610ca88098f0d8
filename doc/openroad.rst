Using twgate in OpenROAD
========================

The ``twg_aon`` site has the footprint of the kit's ``CoreSite``, so
``initialize_floorplan`` writes ``twg_aon`` rows over the whole core, beside
every ``CoreSite`` row. It does so even without ``-additional_sites twg_aon``
once the netlist holds a ``twg_aon`` cell. The detailed placer then puts
always-on cells beside kit cells in one row, where the oxide of the always-on
cell breaks TGO.b and NW.d1 against the kit cell. Always-on rows may meet kit
rows only along VSS (Always-on row template, section Meeting a gated row).

``flow/twgate.tcl`` holds the OpenROAD procedures that keep the two kinds of
row apart, place the taps and fillers of the always-on rows, join the
supply pins by cell, check the placement of cells two rows high, strap
the VDD pins of the retention flip-flop and remove the grid vias that land
on a cell's own wiring. The routed block ``twg_demo`` is built with them.

Order of calls
--------------

The procedures are sourced after the kit's and twgate's LEF and Liberty have
been read, and are called in this order (``twg_aon_site.lef`` sorts first, ahead of
the cells that use its site):

.. code-block:: tcl

   read_lef $kit/lef/sg13g2_tech.lef
   read_lef $kit/lef/sg13g2_stdcell.lef
   foreach lef [lsort [glob $twgate/lef/twg_*.lef]] {
       read_lef $lef
   }
   read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
   read_liberty $twgate/lib/twgate_typ_1p20V_25C.lib
   read_verilog design.v
   link_design design
   source $twgate/flow/twgate.tcl

   create_voltage_domain GATED -area {x1 y1 x2 y2}
   initialize_floorplan -site CoreSite -additional_sites twg_aon -gap 7.56 ...
   make_twg_rows -areas {{x1 y1 x2 y2}}
   # add the gated instances to the group of GATED here
   place_twg_taps
   connect_twg_supplies -domain GATED
   pdngen
   # VDD stripes on Metal4 over the gated rows here
   global_placement
   detailed_placement
   check_twg_placement -domain GATED
   place_twg_fill
   filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
   connect_twg_supplies -domain GATED
   check_twg_placement -domain GATED
   add_twg_vdd_straps
   repair_twg_grid_vias
   global_route
   detailed_route
   connect_twg_supplies -domain GATED

``create_voltage_domain`` must come before ``initialize_floorplan``, because
rows are cut around a domain only when it exists at that point. It leaves
the domain's group empty, so the gated instances are added to it with
``$group addInst`` (``[ord::get_db_block] findGroup GATED``).
``connect_twg_supplies`` is called a second time after filling, so that the
fillers are joined too, and a last time before the database is written,
where it only checks. pdngen draws no VDD in a domain with a switched supply,
so the VDD stripes that ``add_twg_vdd_straps`` joins are drawn by the flow
(the routed block carries its always-on VDD straps up through the domain).
``add_twg_vdd_straps`` comes after the placement checks, because
``check_placement`` takes a special wire over a pin for a blockage.
``repair_twg_grid_vias`` comes after every special wire has been drawn and
before routing. pdngen draws its via stacks before placement, and the
detailed placer does not see them, so a cell with Metal2 across a rail can
be placed under a stack. ``twg_rdff_1`` has Metal2 across its middle rail
(its clock line and its VDD pin), and in ``twg_demo`` a VDDV stack landed on
the clock line and shorted it to VDDV.

Procedures
----------

Lengths are given in microns. A procedure that finds something wrong
stops with a Tcl error whose message names the procedure and the cause, and
``make_twg_rows`` and ``connect_twg_supplies`` change nothing before they
stop.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Procedure
     - Options
     - Action
   * - ``make_twg_rows``
     - ``-areas {{x1 y1 x2 y2} ...}``, the always-on areas
     - Keeps the ``twg_aon`` rows that lie wholly inside an area and the
       ``CoreSite`` rows outside every area, and removes the others. Rows of
       other sites are left as they are.
   * - ``place_twg_taps``
     - ``-pitch`` (30.72), ``-master`` (``twg_tap``), ``-prefix``
       (``TWG_TAP_``)
     - Places a tap at both ends of every ``twg_aon`` row and spreads the
       others evenly, at most one pitch apart, as FIRM instances named
       prefix, row name and index.
   * - ``place_twg_fill``
     - ``-masters`` (``twg_fill_4 twg_fill_2 twg_fill_1``), ``-prefix``
       (``TWG_FILL_``)
     - Fills every free site of every ``twg_aon`` row, largest filler first,
       with FIRM instances, then runs ``detailed_placement -incremental``.
   * - ``connect_twg_supplies``
     - ``-domain``, the gated voltage domain
     - Joins every unconnected VDD, VDDV and VSS pin by its cell, as in the
       table below, and checks the pins that were already connected and the
       domain of every twgate cell.
   * - ``check_twg_placement``
     - ``-domain``, the gated voltage domain
     - Runs ``check_placement``, tests that every cell taller than a row in
       the domain's group lies inside the domain, and audits the flip and
       rails of every placed cell. Returns the number of instances.
   * - ``add_twg_vdd_straps``
     -
     - Covers the tallest Metal2 rectangle of the VDD pin of every placed
       twgate cell of ``CoreSite`` (``twg_rdff_1``) with Metal2 and joins it
       to the nearest VDD stripe on Metal4 by a Metal3 bar, with a
       ``Via2_YX`` on the pin and a ``Via3_XY`` on the stripe. Returns the
       number of cells joined.
   * - ``repair_twg_grid_vias``
     -
     - Removes every via stack of a special net in which a via touches a
       cell obstruction, a pin of another net or a special shape of another
       net, and prints each stack it removes. Returns the number of stacks
       removed.

``make_twg_rows`` needs the rows that ``initialize_floorplan`` writes; a
voltage domain is not needed for it. ``connect_twg_supplies`` and
``check_twg_placement`` need the domain created by
``create_voltage_domain``. The taps and fillers need the rows made by
``make_twg_rows``, and ``place_twg_fill`` needs every instance placed.
``check_twg_placement`` needs the supply pins joined, and
``add_twg_vdd_straps`` needs them joined, the cells placed, Metal3 tracks
and the VDD stripes. ``repair_twg_grid_vias`` needs every instance placed.

The bar of ``add_twg_vdd_straps`` runs on the Metal3 track nearest the
middle of the pin's tallest rectangle, because Magic writes a pin that a
wire crosses in pieces. A pin that spans the cell has its middle on the
middle rail, where pdngen puts the Metal3 pads of its via stacks, so a
track on which the bar or one of its vias would touch a shape of another
net is passed over for the next nearest, the lower of two at equal
distance.

``repair_twg_grid_vias`` takes two shapes on one layer that overlap or only
touch as joined, as they are in the GDS. A stack is the set of vias of one
net with one centre, so a stack that pdngen drew from Metal1 to Metal4 goes
whole. The rails and straps keep their other stacks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - VDD pin
     - VDDV pin
     - VSS pin
   * - twgate cell (``twg_*``), anywhere
     - VDD
     - VDDV
     - VSS
   * - other cell in the gated domain
     - VDDV
     -
     - VSS
   * - other cell outside it
     - VDD
     -
     - VSS

A cell is in the gated domain when it is a member of the domain's group or
is placed wholly inside the domain's area, which takes in the kit fillers.
Pins with other names are left alone. On ``twg_rdff_1`` the VDD pin feeds the
balloon latch and must be true VDD, while on a kit cell in the same rows it
means VDDV (design review, DR21), so a net given by ``add_global_connection``
or by the netlist is never moved: a pin on the wrong net stops the procedure,
and the message names every such pin. A twgate cell of ``CoreSite`` carries
VDDV rails and must be in the gated domain, and a ``twg_aon`` cell carries
VDD rails and must stay out of it.

Placement audit
---------------

A row carries VSS on the edge given by its flip (the lower edge of an
unflipped row) and a supply on the other, VDDV in the gated domain and VDD
elsewhere. ``check_twg_placement`` takes every Metal1 shape of a supply pin
that spans the full width of a placed cell as a rail, and the rail must lie
on an edge of a row under the cell that carries the pin's own net. A cell
two rows high such as ``twg_rdff_1`` (VSS, VDDV, VSS) is therefore legal
only on an unflipped row of the domain with a flipped row above it, and
one row lower its rails are named as VSS on VDDV. A cell's flip must also
be one that its LEF ``SYMMETRY`` allows.

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Procedure
     - Stops when
   * - ``make_twg_rows``
     - an area is garbled, empty, not inside the core or overlaps a voltage
       domain; an area cuts a row or holds no whole ``twg_aon`` row; a
       ``twg_aon`` row would meet a ``CoreSite`` row along VDD or abut one
       end to end; the site ``twg_aon`` or its rows are missing
   * - ``place_twg_taps``
     - the pitch is more than 30.72 µm, off the site grid or under twice the
       tap width; the master is unknown or not on ``twg_aon``; a tap would
       overlap a placed instance or take a name in use
   * - ``place_twg_fill``
     - a master is unknown or not on ``twg_aon``; no one-site filler is
       given; an instance is unplaced; a cell of another site sits in a
       ``twg_aon`` row, as after a kit ``filler_placement``
   * - ``connect_twg_supplies``
     - the domain is unknown; a pin is on the wrong net; a twgate cell is
       in the wrong domain for its site
   * - ``check_twg_placement``
     - the domain is unknown or has no area; ``check_placement`` fails; a
       cell taller than a row is outside the domain; a rail is unconnected,
       on no row edge or on a row edge of another net; a flip is not allowed
       by the cell's ``SYMMETRY``
   * - ``add_twg_vdd_straps``
     - there is no VDD net or no Metal3 track; a cell is unplaced, has its
       VDD pin on another net or not on Metal2, or the pin is narrower than
       ``Via2_YX`` (0.21 µm) or does not reach the bar's track; no VDD
       stripe on Metal4 covers the bar's via; every track that the pin
       reaches is blocked by another net. Nothing is drawn before every cell
       has its stripe.
   * - ``repair_twg_grid_vias``
     - an instance is unplaced; a special wire, rather than a via, touches a
       cell obstruction or a shape of another net; a wire that had a via
       would keep none. Nothing is removed before every stack is judged.

The pitch of 30.72 µm keeps every Activ within 20 µm of a tie (LU.a, LU.b).
A pitch under twice the tap width could make evenly spread taps overlap.

OpenROAD behaviour
------------------

These behaviours of OpenROAD 26Q2 shape the procedures.

* ``initialize_floorplan`` cuts at least one row around a voltage domain,
  because ``-gap`` must be positive (IFP-0036). Always-on rows therefore
  never meet the domain's own rows, but they may meet ``CoreSite`` rows
  outside it.
* ``add_global_connection`` selects instances by name only, and its
  ``-region`` does not match instances that are only in the domain's group.
  ``connect_twg_supplies`` therefore joins the pins through the database.
* ``filler_placement`` fills the always-on rows over fillers added through
  the database until ``detailed_placement -incremental`` has run, so
  ``place_twg_fill`` runs it. It prints DPL-0037 (use ``remove_fillers``),
  which can be ignored here.
* The detailed placer put a cell two rows high that has ``SYMMETRY Y`` on
  unflipped rows only, in the block and in the tests, so its outer rails
  met VSS there. ``check_twg_placement`` checks it in every placement.
* ``check_placement`` divides a cell's row by the cell's height in its
  region test, so it reports a legal cell two rows high in a group as
  DPL-0008. It compares neither a cell's rails with its rows nor its flip
  with its ``SYMMETRY``, so it takes ``twg_rdff_1`` one row low, with VSS on
  VDDV, or flipped about its horizontal axis.
* pdngen draws no stripe of the unswitched supply in a domain with
  ``-switched_power``, whether the net is given to ``add_pdn_stripe -nets``
  or as ``-secondary_power``.
* The detailed router leaves a Metal2 VDD pin of a cell unconnected and
  reports no violation for it.
* pdngen, run before placement, draws a via stack at every crossing of a
  strap and a rail, and the detailed placer then put ``twg_rdff_1`` under a
  VDDV stack whose Metal2 touched the cell's clock line. Neither the detailed
  placer nor the detailed router reported it. Only the LVS of the routed
  block found the short.

Tests
-----

``tests/openroad.test`` places a small netlist (``tests/cases/openroad_small.v``)
of ``twg_tiehi``, two ``twg_hvinv_1``, ``sg13g2_nand2_1``, ``sg13g2_inv_1``
and a LEF stand-in for ``twg_rdff_1`` (``tests/cases/openroad_rdff_standin.lef``,
two rows high with the site, symmetry, rails and pins planned for the cell
but no layout). Placed without the procedures, the always-on cells share a row
with kit cells and abut them. Placed with them, no row holds both, the one
meeting of an always-on row with a kit row is along VSS, the stand-in sits
on an unflipped row pair in the domain, and the supply pins land as in the
table above. Hand placements of the same netlist take the stand-in one row
low, flipped, outside the domain and with its pins unconnected, and the
straps are drawn to stripes at unequal and equal distances on either side.
The tests also run each limit above, with a VDD pin exactly as wide as
``Via2_YX`` and one 5 nm narrower, a pin that just holds the via on a track
and one 5 nm shorter, and a stripe that ends exactly at the via and one
5 nm short of it. Pins in pieces are strapped at their tallest piece, the
upper and the lower one, and a bar whose track crosses a grid via moves to
the lower neighbour, or to the upper one when the lower is blocked too.

``repair_twg_grid_vias`` is tested under a pdngen grid with a second
stand-in (``tests/cases/openroad_rdff_obs.lef``) that has a Metal2 line
across its middle rail where the drawn cell has its clock line. A stack
whose Metal2 touches the line goes, and one 5 nm clear of it stays. A stack
on the VDD pin and a stack under a VDD wire on Metal3 go too. A rail whose
only stack touches the line, a special wire that touches it and an
unplaced cell stop the procedure.

``tests/block.test`` runs ``block/flow.tcl`` on the committed abstracts with
the stand-in: the block routes with its retention flip-flops on unflipped
row pairs, their VDD pins joined to the VDD straps and no grid via removed,
and a netlist that ties a flip-flop's VDD pin to VDDV or leaves a flip-flop
out of the domain stops the flow. With the committed abstract of the drawn
``twg_rdff_1`` in place of the stand-in, the flow removes the VDDV stack on
the clock line of ``g_q2`` and keeps the two other stacks of that strap.
