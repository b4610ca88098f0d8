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
row apart, place the taps and fillers of the always-on rows and join the
supply pins by cell. The routed block ``twg_demo`` is built with them.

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
   global_placement
   detailed_placement
   place_twg_fill
   filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
   connect_twg_supplies -domain GATED

``create_voltage_domain`` must come before ``initialize_floorplan``, because
rows are cut around a domain only when it exists at that point. It leaves
the domain's group empty, so the gated instances are added to it with
``$group addInst`` (``[ord::get_db_block] findGroup GATED``).
``connect_twg_supplies`` is called a second time after filling, so that the
fillers are joined too.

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
       table below, and checks the pins that were already connected.

``make_twg_rows`` needs the rows that ``initialize_floorplan`` writes; a
voltage domain is not needed for it. ``connect_twg_supplies`` needs the
domain created by ``create_voltage_domain``. The taps and fillers need the
rows made by ``make_twg_rows``, and ``place_twg_fill`` needs every instance
placed.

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
and the message names every such pin.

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
     - the domain is unknown; a pin is on the wrong net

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

Tests
-----

``tests/openroad.test`` places a small netlist (``tests/cases/openroad_small.v``)
of ``twg_tiehi``, two ``twg_hvinv_1``, ``sg13g2_nand2_1``, ``sg13g2_inv_1``
and a LEF stand-in for ``twg_rdff_1``. Placed without the procedures, the
always-on cells share a row with kit cells and abut them. Placed with them,
no row holds both, the one meeting of an always-on row with a kit row is
along VSS, and the supply pins land as in the table above. The tests also
run each limit above.
