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
characteriser. The tie cells fall below it.

Other cells
-----------

The tie cells have their function and one leakage figure. A switch cell
has the capacitance of its pin, measured with its rail held at its own
supply as the domain's decoupling holds it, and two leakage states, each
from an operating point of its own. While the switch is off its rail is held
at the other supply, the collapsed rail of a sleeping domain, and the power
of both sources counts. While it is on its rail is joined to its own supply.
An on switch joins the two through tens of microns of channel, and the
operating point of ``twg_hdrsw_4`` at ss does not converge to an ``abstol``
of 1e-18 A, so that state is run at 1e-16 A and a current below 1e-15 A is
reported as that bound times VDD.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 24 24

   * - Cell
     - Switch pin
     - Rail
     - Off while
     - Liberty
   * - ``twg_hdrsw_1``, ``twg_hdrsw_4``
     - SLEEP
     - VDDV
     - SLEEP is 1
     - ``internal_power``, ``switch_function : "SLEEP"``,
       ``pg_function : "VDD"``
   * - ``twg_ftrsw_1``
     - SLEEP_B
     - VSSV
     - SLEEP_B is 0
     - ``internal_ground``, ``switch_function : "!SLEEP_B"``,
       ``pg_function : "VSS"``

The switch pin is the ``switch_pin``, and the cells are
``switch_cell_type : coarse_grain`` and ``dont_use``, so that synthesis
never maps logic onto them. The tap and the fillers are physical cells in
the kit's form, with ``dont_touch``, ``dont_use`` and, for the fillers,
``is_filler_cell``. The inverter, the buffer, the sleep driver, the tie
cells and the switches are marked ``always_on``.

Retention flip-flop
-------------------

``twg_rdff_1`` is characterised as a sequential cell. Its clock and data
pins, its output, its SAVE and RESTORE pins and its two supplies are named
in ``char/cells.tcl``. Every run starts from a state: the levels of the
inputs, the stored value and the value held in the balloon latch. A state is
set once by a transient that clocks the balloon's value in and pulses SAVE,
then clocks the stored value in and sets the inputs. The node voltages at
its end are written by ngspice and become the ``.nodeset`` values of every
later run from that state, so a run holds only the edges that it measures.
The states of the setup and hold runs end with a clock cycle instead (see
below), and their node voltages become ``.ic`` values, so that those runs
continue from the end of the cycle. The node names come from the simulator,
so the characteriser works on the schematic and on the extracted netlist
alike. The state run must leave Q within 1% of its rail, or the
characteriser stops.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - CLK to Q, ``rising_edge``
     - the 7 by 7 grid of CLK slew and Q load, Q rising from a stored 0
       with D at 1 and falling from a stored 1 with D at 0, each table entry
       the slower of SAVE low and SAVE high
   * - RESTORE to Q, ``combinational``
     - the same grid of RESTORE slew and load, with CLK and SAVE low, Q
       rising from a stored 0 with the balloon holding 1 and falling from a
       stored 1 with the balloon holding 0, the slower of D low and D high
   * - ``setup_rising``, ``hold_rising`` of D
     - the kit's 4 by 4 grid of D slew and CLK slew, defined below
   * - input ``capacitance``
     - charge from the input's source over the swing at the smallest slew
       with 1 fF on Q, as the input moves away from its level and back, the
       mean over the four states of stored value and balloon with D at the
       stored value
   * - ``leakage_power``
     - the power of every source (VDDV, VDD and the inputs) at the
       operating point of each state, for every CLK, D and stored value with
       SAVE and RESTORE low. ``cell_leakage_power`` is the mean of the eight
       states.

RESTORE stays low whenever CLK moves, because CLK and RESTORE high together
drive the slave from both the master and the balloon. While CLK is low the
slave is cut off from the master, so D can only slow the RESTORE arc
through coupling. Q changes only at a rising RESTORE edge, but the arc is
written as ``combinational`` and ``non_unate`` because Liberty has no form
for a load from a second state. Each measured edge gets 20 ns after its ramp,
and Q must then be within 1% of its new rail.

Setup and hold
~~~~~~~~~~~~~~

The setup of an edge of D is the least time from D at half VDD to CLK at
half VDD at which the flip-flop takes the new value. The hold of an edge
of D is the least time from CLK at half VDD to D at half VDD, with the old
value held before the clock edge, at which the flip-flop keeps the old
value. A case passes when all of the following hold, with 1 fF on Q:

* Q ends within 1% of the rail of the value to be stored, 3 ns after the
  last edge.
* After Q crosses half VDD it never swings back past half VDD by more than
  10% of VDD.
* Its CLK to Q delay is at most 10% longer than the delay with D far from
  the clock edge.

Each grid point is run from two kinds of state. The nodes between the series
devices of the master's input inverter and keeper (``mb`` and ``md``) float
while those devices are off. The last CLK edge leaves them away from their
leakage equilibrium, which they reach only after microseconds, so the
capture depends on how long the clock has been idle. A clocked state stores
the other value, then CLK rises at the smallest slew and stores the value
that Q starts with, stays high for 2 ns and falls. For a hold, D moves to
the old value as CLK falls. The run of the state ends 1 ns after that ramp,
and its node voltages are the ``.ic`` values of the cases, which continue
from that moment. The earliest D edge of a bracket starts 0.1 ns into a
case, so CLK has been low for 1.4 ns plus the full D ramp when the measured
edge starts. A settled state is the operating point of the same levels, as
after a long idle clock. The tables do not cover a CLK that has been low for
less time than the clocked state gives it, or a D that reaches its old value
later than CLK falls, and the Liberty has no ``min_pulse_width`` that would
keep a clock from the first. The clock cycle and the cases take time steps
of at most 10 ps. ``make constraint-step`` runs them again with 5 ps and
fails if any table entry moves by more than the resolution of the bisection
below. In its run of 2026-12-21 on the committed files, 4 of the 64 entries
moved at each corner, none by more than its resolution (4.53 ps at most).

The constraint is found by bisection in a bracket that runs from D's ramp
ending 0.3 ns before CLK's ramp starts to D's ramp starting 0.3 ns after
CLK's ramp ends. The cell must pass at the far end, whose delay is the
reference, and fail at the near end, or the characteriser stops. After
nine halvings the passing end is kept, so the result of a side state is an
offset at which the cell passes and lies within 1/512 of the bracket
(1.3 ps at the smallest slews and 17.5 ps at the largest) of one at which it
fails. The tables hold the greatest of four side states: SAVE low and SAVE
high, each clocked and settled. SAVE low after the clock cycle is bisected first. The
other three are then run at its result and bisected further only at grid
points where they fail there.

Liberty form
~~~~~~~~~~~~

The cell follows the kit's ``sg13g2_dfrbpq_1``: an ``ff (IQ,IQN)`` group
with ``clocked_on : "CLK"`` and ``next_state : "D"``, Q with the function
``IQ``, CLK with ``clock : true`` and D with ``nextstate_type : data``. Its
supplies and pins are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Pin
     - Liberty
     - Reason
   * - VDDV
     - ``pg_pin``, ``primary_power``
     - the gated supply of the flip-flop
   * - VDD
     - ``pg_pin``, ``backup_power``
     - the true supply of the balloon latch and of the restore driver
   * - VSS
     - ``pg_pin``, ``primary_ground``
     -
   * - D, CLK, Q
     - ``related_power_pin : VDDV``
     - driven from and driving the gated domain
   * - SAVE, RESTORE
     - ``related_power_pin : VDD``, ``retention_pin (save, 0)`` and
       ``retention_pin (restore, 0)``
     - driven from always-on logic and held low through sleep. Both gate
       hv devices on VDD, and RESTORE also gates the lv inverter that makes
       its complement on VDDV and one device of the slave keeper.

The cell is ``dont_use``, so that synthesis never maps an ordinary
flip-flop onto it, and carries ``retention_cell : "balloon"``. Yosys's
``dfflibmap`` does not pick it in any case, because of its extra inputs.
It has no ``internal_power`` and no ``min_pulse_width``, because neither is
characterised yet.

Tools
-----

OpenSTA (``sta``) 3.1.0, OpenROAD's ``read_liberty`` and Yosys 0.69
(``read_liberty -lib`` and a full read) read both files without a warning,
so no attribute named here was left out, ``retention_cell`` and
``retention_pin`` included.

Verilog delays
--------------

The hand-written models keep their function, and ``char/specify.tcl``
replaces their specify block. The delay of a path ``(A => Y)`` is the pair
of ``cell_rise`` and ``cell_fall`` entries of its arc in the typical
Liberty at an input slew of 0.0966 ns and a load of 0.0234 pF, the second
index of each, in ns to three decimals. An arc from a clock becomes an
edge-sensitive path, ``(posedge CLK => (Q : D))``, from the same entries.
Each edge of a constrained pin gets a ``$setuphold`` against the clock's
rising edge, with the ``rise_constraint`` or ``fall_constraint`` entries of
its setup and hold tables at 0.0186 ns on both pins, the first index, and
with the model's ``notifier`` register. A model with timing checks must
declare ``reg notifier``, or the generator stops. A cell without arcs has
no specify block. ``twg_tap`` and the fillers have empty modules, as the
kit's do, so that a routed netlist simulates.

The model of ``twg_rdff_1`` takes D at the rising edge of CLK, copies the
state into its balloon register while SAVE is high, and drives the state
from the balloon while RESTORE is high. CLK and RESTORE high together, and
a setup or hold violation, leave the state unknown.

Checks
------

``signoff run signoff/twgate.toml`` reads both files with OpenSTA and Yosys
and simulates each arc again at grid points, with the input capacitance, the
leakage states and the energy of ``twg_hvinv_1``; it does not simulate cells
without arcs. For ``twg_rdff_1`` it also checks setup and hold at one grid
point each, where the cell must work at the table's value and be disturbed
some way short of it. Its ``[[cell]]`` entry gives ``legal = "!(CLK &
RESTORE)"`` for the drive conflict above. The sign-off's logic walk never
raises RESTORE while the balloon holds a value other than the stored one,
so it reports the RESTORE to Q arc as not simulated, and the restore
function of the model and the transistors is left to the retention bench.

``tests/char_compare.test`` compares the figures that the sign-off does not
simulate with a second simulation. The SLEEP capacitance of both headers
agrees within 5% with the mean of a small-signal capacitance at 25 biases
across the swing. The off leakage of each header agrees within 10% with its
schematic fingers simulated on their own, and that of ``twg_hdrsw_4`` is
four times that of ``twg_hdrsw_1`` within 10%. For ``twg_rdff_1`` the D
capacitance agrees within 10% with the small-signal capacitance averaged
over the swing with CLK low. The setup of a rising and of a falling D at
0.0186 ns on both pins is checked by transients that prime the flip-flop
by its clock, with the definition above. The cell passes 5 ps after the
table's value at both SAVE levels and fails 10 ps before it at one of them.
The RESTORE to Q delay of both edges at 0.0966 ns and 23.4 fF agrees within
5% with a transient that saves, clocks the other value in and restores. The
specify delays of ``twg_hvinv_1`` and ``twg_rdff_1`` are checked against
their table entries, whose rise and fall differ, so swapped edges would
fail. ``tests/char.test`` tests the characteriser's procedures, and runs the
model of ``twg_rdff_1`` in Icarus Verilog through a save, a restore of a
value other than the stored one, a save over an older value and a drive
conflict.

The bench ``rdff_hold`` (``benches/rdff_hold.tcl``) finds the hold of D
rising at 0.51636 ns on D and CLK, SAVE low, by the definition above on the
extracted cell, with time steps of at most 5 ps and after a slower clock
cycle than the characteriser's: CLK rises at that slew and stores 1, falls
3.8 ns later as D falls, and the measured edge comes 11.4 ns after the
first. Its spec row in
``signoff/twgate.toml`` requires the Liberty entry of each corner, plus 5%
of it or 2 ps, whichever is larger, to be no less than that hold.

Results
-------

The tables below are generated by ``make kit-table`` from the committed
Liberty files, which ``make characterise`` wrote on 2026-12-21 from
extracted netlists, and from the kit's Liberty files of the same corners.
Every figure of a kit cell is read from the kit's Liberty. The sleep leakage
of ``twg_rdff_1`` is not a Liberty figure. ``make kit-table`` simulates it
on the same extracted netlist, with VDDV at 0 V, every input low and each
value held in the balloon, as the power of every source over the last
quarter of 1 ms, and the table gives the worse of the two values. The kit
flip-flop keeps its bit only while powered, so its column repeats its
leakage with the supplies on. The transient resolves power to about 0.01 pW.

.. include:: characterisation_table.rst

The hv inverter has the kit inverter's footprint and leaks about 1500 times
less at tt and 50 times less at ss, but at this point it is seven to twelve
times slower. Within the library's 2.5074 ns slew limit it drives
23.4 fF at tt and only 1 fF at ss, so any always-on net with a real load
needs a stronger driver. ``twg_hvbuf_2`` drives 23.4 fF and
``twg_slpdrv_4`` 64.8 fF at ss within that limit.

At ss, ``twg_slpdrv_4`` switches the SLEEP pins of the routed block's two
headers, with 10 fF of wiring allowed, within those pins' ``max_transition``
of 2507.4 ps, the library's slew limit, which is the edge time stated for
the sleep net. The table above gives its delays and slews at that load. The
10 fF is about 100 µm of Metal2 at the technology LEF's 0.093 fF/µm.
``make kit-table`` stops if the slower slew
exceeds the bound, and ``tests/char.test`` compares the figures with a
transient of the extracted driver into a capacitor of that load.

The retention flip-flop is 2.5 times the kit flip-flop's area. Its clock to
Q at tt is 1.11 times the kit's, within the plan's goal of 1.2. With its
supplies on it leaks less than the kit flip-flop at tt and about 3% more at
ss. In sleep the bit leaks over 2000 times less than the kit flip-flop at
tt and 66 times less at ss.
