Routed block
============

``twg_demo`` is a small block that places and routes every twgate row cell
beside kit cells in a gated domain, so that the library is judged in a real
layout. Its gated part is a four-bit shift register with a parity gate and a
hold gate, built of ``sg13g2_stdcell`` cells on VDDV. Its always-on part is
the switch control on VDD: two hv inverters buffer ``sleep`` onto both header
switches, the tie cells drive the register's reset and a hold input, and two
hv inverters return the register's outputs. The netlist is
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
   * - ``q_n``
     - output
     - inverted output of the last stage, through the hold gate
   * - ``parity_n``
     - output
     - inverted XOR of the first and last stages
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
script adds the kit instances (named ``g_*``) to the domain's group, which
``create_voltage_domain`` leaves empty. The global and detailed placers then
keep each cell on rows of its own site.

The lowest gated row is flipped, so that its lower rail is VDDV, and the top
always-on row is not, so that a header's VDDV strap leaves its bar upwards
without crossing the SLEEP bar below it. These two conditions set the band at
two rows rather than one.

Power
-----

``connect_twg_supplies -domain GATED`` joins the supply pins by cell before
pdngen and again after filling. The twgate cells keep VDD and VDDV, and the
kit cells of the domain, its fillers included, take VDDV on their VDD pin.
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
       straps at the die edge
   * - VDDV
     - gated rails and Metal4 straps, fed by a Metal2 strap from each
       header's VDDV bar across the band to the lowest gated rail, two a
       header
   * - VSS
     - rails in both domains and Metal4 straps in shared columns, which the
       script joins across the band, with the block's VSS pins at the die
       edge

pdngen stops every strap at the last rail of its own net in its domain, so
the VSS straps of the two grids end on either side of the band. The script
draws the missing Metal4 piece of each VSS column.

Placement and filling
---------------------

``place_twg_taps`` places a tap at both ends of every always-on row and
spreads the others evenly, at most 30.72 µm apart, which keeps every Activ
within 20 µm of a tie (LU.a, LU.b). The two headers are placed by the script
in the top always-on row. Global and detailed placement then place the
remaining cells.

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

The figures below are printed by the flow (``build/block/flow.log``) of
``make block``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - die
     - 64.80 µm by 45.36 µm
   * - instances
     - 180, of which 165 are taps and fillers
   * - logic cells
     - 8 always-on, 7 gated
   * - design area and utilisation
     - 354 µm², 16 %
   * - wire length
     - 302 µm, 68 vias
   * - router violations
     - 0

``signoff run signoff/twgate.toml`` checks the block (check ``routed``): it
uses every row cell as now drawn, and its GDS passes the kit's DRC and LVS.

The block keeps a band between the domains, so no always-on row meets a
gated row along a shared VSS rail here. That meeting is left to the macro.
