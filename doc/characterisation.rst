Characterisation
================

The Liberty files ``lib/twgate_typ_1p20V_25C.lib`` and
``lib/twgate_slow_1p08V_125C.lib`` are written by the Tcl characteriser in
``char/`` from ngspice runs on the netlists that ``signoff extract`` writes
for each cell, the netlists that the sign-off simulates again. ``make
characterise`` writes both files to ``build/lib``, and ``make lib`` copies
them to ``lib/``, where they are committed. The specify blocks of the Verilog
models are taken from the typical file by ``char/specify.tcl`` (``make
models``, then ``make verilog``).

Corners and grid
----------------

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Library
     - Process
     - VDD
     - Temperature
     - Kit model sections
   * - ``twgate_typ_1p20V_25C``
     - tt
     - 1.20 V
     - 25 °C
     - ``mos_tt``, ``dio_tt``, ``res_typ``, ``cap_typ``
   * - ``twgate_slow_1p08V_125C``
     - ss
     - 1.08 V
     - 125 °C
     - ``mos_ss``, ``dio_ss``, ``res_typ``, ``cap_typ``

The corners are those of the library specification. Resistors and
capacitors stay typical, as in the sign-off's own decks, because no corner
sets them.

The units, thresholds and tables follow the kit's ``sg13g2_stdcell`` files,
so that both load into one flow. Delays are measured at 50% of VDD and slews
from 20% to 80%. Every table has the kit's 7 by 7 grid, with input slews of
0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns and loads of
0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF. The input is a straight
ramp whose 20% to 80% time is the slew, so the full ramp lasts the slew
divided by 0.6. Unlike the kit, every cell has ``pg_pin`` groups and the
library a ``voltage_map`` (VDD, VDDV and VSS).

Arcs
----

The arcs of an output are found from its Liberty function. For each input,
every state of the other inputs in which the input changes the output is
simulated, and each table entry is the slowest of these side states, so no
arc needs a ``when``. An input that is not unate stops the characteriser.
Internal energy is the mean over the side states.

Each arc is simulated in two steps. A probe runs every load at the largest
slew in a window of 4 µs, to find how long each load takes to settle. The
grid then runs one deck for each load, with the seven slews as seven
instances. Its window holds the input ramp and twice the slower edge's delay
plus four of its slews, and its largest time step is 1/200 of the faster
output slew. The input rises at the start of a window and falls at the start
of the next, and the output must be within 1% of its rail at the end of each
window, or the run fails.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - ``cell_rise``, ``cell_fall``
     - input at 50% to output at 50%
   * - ``rise_transition``, ``fall_transition``
     - output from 20% to 80%
   * - ``rise_power``, ``fall_power``
     - energy from VDD over the window of the output edge, less the
       leakage of the state after the edge over that window, and on the
       rising edge less the load's C·VDD². The energy of a falling edge can
       be slightly negative.
   * - input ``capacitance``
     - charge from the input source over the swing, at the smallest slew and
       load, for the rising and the falling input (``rise_capacitance``,
       ``fall_capacitance``) and their mean
   * - ``leakage_power``
     - VDD times the supply current at the operating point of each input
       state, with ``gmin`` and ``abstol`` at 1e-18; ``cell_leakage_power``
       is the mean of the states
   * - ``max_capacitance``
     - the largest load of the grid at which no output slew, at any input
       slew and on either edge, exceeds the library's largest slew of
       2.5074 ns

ngspice resolves a supply current at an operating point to a few times
``abstol``. A current below 1e-17 A is therefore reported as that bound
times VDD (1.2e-5 pW at tt), and a current more negative than it stops the
characteriser. The tie cells and a header that is on fall below it.

Other cells
-----------

The tie cells have their function and one leakage figure. A header switch
has its SLEEP capacitance, measured with VDDV held at VDD as its decoupling
holds it, and two leakage states related to VDD: with SLEEP at 1, VDDV is
held at 0 V, the collapsed rail of a sleeping domain, and with SLEEP at 0 it
is held at VDD. VDDV is a ``pg_pin`` of type ``internal_power`` with
``switch_function : "SLEEP"`` and ``pg_function : "VDD"``, SLEEP is the
``switch_pin``, and the cell is ``switch_cell_type : coarse_grain`` and
``dont_use``, so that synthesis never maps logic onto it. The tap and the
fillers are physical cells in the kit's form, with ``dont_touch``,
``dont_use`` and, for the fillers, ``is_filler_cell``. The inverter, the tie cells and the headers
are marked ``always_on``.

OpenSTA (``sta``) and Yosys read both files without a warning, so no
attribute named here was left out.

Verilog delays
--------------

The hand-written models keep their function, and ``char/specify.tcl``
replaces their specify block. The delay of a path ``(A => Y)`` is the pair
of ``cell_rise`` and ``cell_fall`` entries of its arc in the typical
Liberty at an input slew of 0.0966 ns and a load of 0.0234 pF, the second
index of each, in ns to three decimals. A cell without arcs has no specify
block. ``twg_tap`` and the fillers have empty modules, as the kit's do, so
that a routed netlist simulates.

Checks
------

``signoff run signoff/twgate.toml`` reads both files with OpenSTA and Yosys
and simulates each arc again at grid points, with the input capacitance, the
leakage states and the energy of ``twg_hvinv_1``; it does not simulate cells
without arcs. ``tests/char_compare.test`` compares the figures that the
sign-off does not simulate with a second simulation. The SLEEP capacitance
of both headers agrees within 5% with the mean of a small-signal
capacitance at 25 biases across the swing. The off leakage of each header
agrees within 10% with its schematic fingers simulated on their own, and
that of ``twg_hdrsw_4`` is four times that of ``twg_hdrsw_1`` within 10%.
The specify delays of ``twg_hvinv_1`` are checked against their table
entries, whose rise and fall differ, so swapped edges would fail.
``tests/char.test`` tests the characteriser's procedures.

Results
-------

The tables below are generated by ``make kit-table`` from the committed
Liberty files, which ``make characterise`` wrote on 2026-12-20 in 12.6 s
(tt) and 11.2 s (ss) with two workers, and from the kit's Liberty files of
the same corners.

.. include:: characterisation_table.rst

The hv inverter has the kit inverter's footprint and leaks about 1500 times
less at tt and 50 times less at ss, but at this point it is seven to twelve
times slower. Within the library's 2.5074 ns slew limit it drives
23.4 fF at tt and only 1 fF at ss, so any always-on net with a real load
needs a stronger driver, such as the planned ``twg_hvbuf_2`` and
``twg_slpdrv_4``.
