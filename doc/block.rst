Routed block
============

``twg_demo`` is a small block that places and routes every twgate row cell
beside kit cells in a gated domain, so that the library is judged in a real
layout. Its gated part is a four-bit shift register with a parity gate and a
hold gate on VDDV. The first and last stages are ``sg13g2_dfrbpq_1``, and
the two middle stages are the retention flip-flop ``twg_rdff_1``, whose
balloon latches take true VDD. Its always-on part is the control on VDD:
the sleep driver ``twg_slpdrv_4`` drives ``sleep`` onto both header
switches, two hv buffers ``twg_hvbuf_2`` drive ``save`` and ``restore`` onto
the retention flip-flops, the tie cells drive the register's reset and a
hold input, and two hv inverters return the register's outputs. The footer
``twg_ftrsw_1`` switches the block's pin ``vssv`` to VSS while ``sleep`` is
low, through a third hv inverter. The block has no domain on a switched
ground, so ``vssv`` serves a load outside it. The netlist is
``block/twg_demo.v``, and ``make block`` runs ``block/flow.tcl`` in OpenROAD
and ``block/stream.py`` in KLayout. The flow makes the rows, taps, always-on
fillers and supply connections with the library's OpenROAD procedures
(Using twgate in OpenROAD), and it stops with a procedure's message if one
of them stops.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Meaning
   * - ``clk``
     - input
     - register clock
   * - ``d``
     - input
     - shift register data
   * - ``sleep``
     - input
     - turns both header switches off while high
   * - ``save``
     - input
     - copies the middle stages into their balloon latches while high
   * - ``restore``
     - input
     - drives the middle stages from their balloon latches while high
   * - ``q_n``
     - output
     - inverted output of the last stage, through the hold gate
   * - ``parity_n``
     - output
     - inverted XOR of the first and last stages
   * - ``vssv``
     - inout
     - switched ground of the footer, a Metal2 pin on the die's lower edge
   * - ``VDD``, ``VSS``
     - supply
     - Metal4 pins at the die edge

Floorplan
---------

The flow reads the kit's LEF and typical Liberty, twgate's LEF as just built
and its committed typical Liberty, and sources ``flow/twgate.tcl``.

The core is 125 sites wide and ten rows high. The gated voltage domain
``GATED`` covers the upper five rows and the full core width. It is created
with ``create_voltage_domain`` before ``initialize_floorplan -site CoreSite
-additional_sites twg_aon -gap 7.56``, so that the two rows below the domain
are cut away and form a band between the domains. The lower three rows hold
the always-on cells.

``initialize_floorplan`` writes rows of both sites over the whole core.
``make_twg_rows``, given the part of the core below the domain as its
always-on area, keeps the ``twg_aon`` rows there and the ``CoreSite`` rows in
the domain, so that every row carries the rails of one supply only. The
script adds the gated instances (named ``g_*``) to the domain's group, which
``create_voltage_domain`` leaves empty. The global and detailed placers then
keep each cell on rows of its own site.

``twg_rdff_1`` is two rows high, with VSS on its outer rails and VDDV on the
middle one, and its LEF allows only the mirror about its vertical axis
(``SYMMETRY Y``). The detailed placer starts it on an unflipped row of the
domain, and the placement checks below stop the flow if it does not, so it
covers either ``ROW_6_GATED`` and ``ROW_7_GATED`` or ``ROW_8_GATED`` and
``ROW_9_GATED``.

The lowest gated row is flipped, so that its lower rail is VDDV, and the top
always-on row is not, so that a header's VDDV strap leaves its bar upwards
without crossing the SLEEP bar below it. These two conditions set the band at
two rows rather than one.

Power
-----

``connect_twg_supplies -domain GATED`` joins the supply pins by cell before
pdngen and again after filling, and checks them once more after routing.
The twgate cells keep VDD and VDDV, and the kit cells of the domain, its
fillers included, take VDDV on their VDD pin. The VDD pin of ``twg_rdff_1``
therefore stays on VDD, and the flow stops if any such pin is on VDDV
(design review, DR21) or if a retention flip-flop is left outside the
domain.
``set_voltage_domain -name GATED -power VDD -switched_power VDDV`` makes
pdngen draw the domain's Metal1 rails on VDDV. No power switch cell is given
to pdngen, because the kit has none and the header switches are placed by
the script. Each domain has its own grid of Metal1 rails and 1.2 µm Metal4
straps at a pitch of 20.16 µm.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Net
     - How it reaches the cells
   * - VDD
     - always-on rails and Metal4 straps, with the block's VDD pins on the
       straps at the die edge; the straps continue up through the domain,
       and each retention flip-flop's Metal2 VDD pin is joined to the
       nearest one by a Metal3 bar
   * - VDDV
     - gated rails and Metal4 straps, fed by a Metal2 strap from each
       header's VDDV bar across the band to the lowest gated rail, two a
       header
   * - VSS
     - rails in both domains and Metal4 straps in shared columns, which the
       script joins across the band, with the block's VSS pins at the die
       edge
   * - vssv
     - a Metal2 strap from the footer's VSSV pin down to the block's pin
       below it, drawn by the script, because the detailed router does not
       route a ground net

pdngen stops every strap at the last rail of its own net in its domain, so
the VSS straps of the two grids end on either side of the band. The script
draws the missing Metal4 piece of each VSS column.

pdngen draws no VDD in the gated grid, whether VDD is given to
``add_pdn_stripe -nets`` there or as the domain's ``-secondary_power``. The
script therefore carries each always-on VDD strap up to the top of the
core. After the placement checks, ``add_twg_vdd_straps`` covers the VDD pin
of every retention flip-flop with Metal2 and joins it to the nearest VDD
strap by a Metal3 bar, with a Via2 on the pin and a Via3 on the strap. The
bar runs on the track nearest the middle of the pin's tallest piece that
touches no shape of another net (Using twgate in OpenROAD, section
Procedures). The detailed router leaves these pins open without a message,
so the bars are what joins the balloon latches to VDD.

pdngen draws its via stacks before placement, and the detailed placer puts
cells under them. A stack from a Metal1 rail to a Metal4 strap has Metal2
and Metal3 pads, and ``twg_rdff_1`` has Metal2 across its middle rail, so a
stack there shorts the cell's own wiring to the rail. In this block the
VDDV stack at (12.24 µm, 30.24 µm) landed on the clock line of ``g_q2``,
which the LVS of the routed block first showed as an internal node of
``twg_rdff_1`` merged with VDDV. Once every special wire is drawn,
``repair_twg_grid_vias`` removes each stack that touches a cell
obstruction, a pin of another net or a special shape of another net, and
the flow stops if a rail or strap would keep no stack. That stack is the
only one it removes here, and the VDDV rail and strap keep their other
two stacks each.

Placement and filling
---------------------

``place_twg_taps`` places a tap at both ends of every always-on row and
spreads the others evenly, at most 30.72 µm apart, which keeps every Activ
within 20 µm of a tie (LU.a, LU.b). The two headers are placed by the script
in the top always-on row, and the footer in the lowest, above the pin of
``vssv``, which the script places before ``place_pins`` places the others.
Global and detailed placement then place the remaining cells.

``check_twg_placement -domain GATED`` judges the placement after detailed
placement and again after filling. It runs ``check_placement`` with the
retention flip-flops taken out of the domain's group for the moment,
because its region test rejects a legal cell two rows high, tests their
region itself, and then checks every rail of every placed cell against the
rail of the row under it, which ``check_placement`` does not do.

The always-on rows are filled first by ``place_twg_fill`` with
``twg_fill_4``, ``twg_fill_2`` and ``twg_fill_1`` on computed sites, largest
first, because ``filler_placement`` picks fillers by width alone and would
put kit fillers between always-on cells. ``filler_placement`` then fills the
gated rows with kit fillers. It ignored the ``twg_fill_*`` instances placed
through the database and filled the always-on rows over them, until
``detailed_placement -incremental`` was run after the computed fill, so
``place_twg_fill`` runs it.

Routing and stream
------------------

Signals are routed on Metal2 to Metal5 by ``global_route`` (at most 50
congestion iterations) and ``detailed_route`` (at most 64 iterations, seed
42), on tracks of 0.48 µm in x and 0.42 µm in y. The flow stops with the
router's count if any violation is left, and it writes the database and DEF
last, under temporary names, so that a failed run leaves neither.
``block/stream.py`` reads the DEF over the kit's and twgate's LEF with the
kit's layer map and replaces each abstract by its GDS.

Figures
-------

The figures below are printed by the flow in a run of ``make block`` on the
drawn cells (``build/block/flow.log``). The run of ``signoff run
signoff/twgate.toml`` in ``make test`` on 2026-12-21 passed the block's
check (``routed``), with 194 devices matched in LVS and no DRC violation.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - die
     - 64.80 µm by 45.36 µm
   * - instances
     - 170, of which 152 are taps and fillers
   * - logic cells
     - 11 always-on, 7 gated, of which 2 are ``twg_rdff_1``
   * - design area and utilisation
     - 557 µm², 25 %
   * - grid via stacks removed
     - 1
   * - wire length
     - 455 µm, 77 vias
   * - router violations
     - 0

``signoff run signoff/twgate.toml`` checks the block (check ``routed``). The
block must use every row cell as now drawn, and its GDS must pass the kit's
DRC and LVS.

The block keeps a band between the domains, so no always-on row meets a
gated row along a shared VSS rail here. That meeting is left to the macro.
