Retention flip-flop twg_rdff_1
==============================

``twg_rdff_1`` is a positive-edge D flip-flop that keeps its state while the
gated supply VDDV is switched off. The flip-flop itself is built of
thin-oxide (lv) devices on VDDV. A balloon latch of thick-oxide (hv) devices
on the true supply VDD holds a copy of the state through sleep. SAVE copies
the slave latch into the balloon, and RESTORE drives the slave latch from the
balloon once VDDV is back.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data, captured at the rising edge of CLK
   * - CLK
     - input
     - clock
   * - SAVE
     - input
     - copies the state into the balloon latch while high (CLK low)
   * - RESTORE
     - input
     - drives the state from the balloon latch while high (CLK low)
   * - Q
     - output
     - state
   * - VDDV
     - power
     - gated supply of the flip-flop, on the middle Metal1 rail
   * - VDD
     - power
     - true supply of the balloon latch, on a Metal2 pin across the cell
   * - VSS
     - ground
     - both outer Metal1 rails

Circuit
-------

The flip-flop follows the usual transmission-gate and clocked-inverter
structure. Two inverters make the internal clocks from CLK. The master takes
D through a clocked inverter while CLK is low and holds it with a clocked
keeper while CLK is high. A transmission gate passes the master into the
slave node ``s1`` while CLK is high, and the slave inverter drives ``s2``,
which feeds the output inverter and the slave keeper. The slave keeper is a
three-high stack that is on only while CLK and RESTORE are both low, so that
the restore driver never fights it.

The balloon latch stores ``b``, the complement of the state. An hv
transmission gate, on while SAVE is high, joins ``s2`` to ``b``, and the
balloon's clocked keeper is off during SAVE, so the write needs no ratio. The
restore driver is an hv clocked inverter from ``b`` onto ``s1``, on while
RESTORE is high. The inverted SAVE and RESTORE that the hv devices need are
made by hv inverters on VDD inside the cell. In sleep the nodes of the
balloon touch only hv gates, their own latch and the transmission gate,
which SAVE holds off, so nothing on the collapsed VDDV side reaches them.

The schematic is ``cdl/twg_rdff_1.cdl``.

Sleep and wake sequence
-----------------------

1. Stop CLK low. Raise SAVE, then lower it. The retention bench holds SAVE
   high for 1 µs.
2. Switch the headers off. VDDV falls to 0 V and the flip-flop's state is
   lost, while the balloon latch keeps its copy.
3. Switch the headers on and wait until VDDV is back.
4. With CLK still low, raise RESTORE, then lower it. Q now shows the saved
   state, and the flip-flop runs on from it. The retention bench holds
   RESTORE high for 1 µs. RESTORE pulses of a few nanoseconds can lose the
   stored bit at ss, and no pulse shorter than 1 µs is characterised.

RESTORE must not be raised while CLK is high, because the master would then
drive the slave against the restore driver.

Layout
------

The cell is 15.84 µm (33 ``CoreSite`` sites) by 7.56 µm, two of the kit's
rows. The lower row is unflipped, so the rails are VSS, VDDV and VSS from the
bottom, and the cell carries ``SYMMETRY Y`` only. The lv flip-flop takes the
left 8.10 µm with its NWell on VDDV about the middle rail, and the balloon
latch the rest, with its hv pMOS in an NWell island on VDD. True VDD enters
on a Metal2 pin at x = 13.44 µm that spans the cell height, so that one
Metal2 strap feeds a column of flip-flops. The cell carries its own
substrate and NWell ties. The spacings of the island and the oxide are given
in the row template document, section "Gated double-height cell".

Retention bench
---------------

The bench ``rdff_retention`` (``benches/rdff_retention.sp``) runs one
simulation of the extracted cell at each corner. It clocks in a 0, raises
SAVE, holds VDDV at 0 V for 100 ms, brings VDDV back, clocks in the
complement, stops CLK low and pulses RESTORE. It then does the same with a
1, so that the second SAVE overwrites the opposite value in the balloon.
The figure ``errors`` counts restored values of Q that are wrong, and the
specification allows none. The run fails outright if Q does not take a
clocked value, if VDDV is not below 0.1 V through the sleep, or if Q does
not show the complement before RESTORE, so a RESTORE that does nothing
cannot pass.

The sleep is long because a short one hides a balloon latch on the wrong
supply. With the balloon moved onto VDDV, its floating nodes keep enough
charge to re-form the old state when VDDV returns. On the schematic at tt
the bit survived sleeps of up to 300 µs and was lost from 1 ms on.

In the CI run of ``signoff run signoff/twgate.toml`` on 2026-12-21 the
bench restored both values at both corners (``errors`` 0). It also prints
the bit's leakage, the larger of the two stored values:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt
     - ss
   * - leakage with VDDV at 0 V (pW)
     - 0.223
     - 35.9
   * - leakage with VDDV on (pW)
     - 469.2
     - 2557

Two planted faults must make the bench fail, each a patch in
``tests/faults/`` that changes the layout procedure and the CDL together:
``balloon_on_vddv`` moves every hv pMOS source and body from VDD to VDDV,
and ``restore_disconnected`` leaves the restore driver's output on a net
of its own. signoff's faults check caught both in the same run.

Figures against the kit
-----------------------

The generated table in the characterisation document compares the cell with
``sg13g2_dfrbpq_1`` from the committed Liberty and an ngspice run of the
sleep leakage (``make kit-table``). From that run:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ``twg_rdff_1`` tt
     - kit tt
     - ``twg_rdff_1`` ss
     - kit ss
   * - area (µm²)
     - 119.75
     - 48.99
     - 119.75
     - 48.99
   * - clock to Q, slower edge (ps, 96.6 ps, 23.4 fF)
     - 288.8
     - 259.6
     - 443.0
     - 387.9
   * - setup, D falling (ps, 18.6 ps on D and CLK)
     - 172.0
     - 112.5
     - 276.7
     - 178.5
   * - leakage with VDDV on, mean of states (pW)
     - 486.2
     - 510.5
     - 2466
     - 2384
   * - leakage with VDDV at 0 V (pW)
     - 0.22
     - 510.5
     - 36
     - 2384

The kit's flip-flop keeps its state only while powered, so its sleep figure
is its powered leakage. Clock to Q is 1.11 times the kit's at tt and 1.14
times at ss, within the plan's goal of 1.2 times at tt. A first layout with
the kit's widths in the slave path reached 1.37 times, because the slave
nodes ``s1`` and ``s2`` run to the balloon latch and carry about 5 fF of
wiring each. The m2 inverter, the slave transmission gate and the s2
inverter are therefore 1.5 times the kit's widths. The setup time of a
falling D is longer than the kit's, because the wider m2 inverter loads the
master.

Edge charge
-----------

The charge that the flip-flops draw from VDDV at a clock edge sets the
decoupling of the macro (design review, DR18). ``make edge-charge`` runs
eight extracted ``twg_rdff_1`` and eight extracted ``sg13g2_dfrbpq_1`` from
an ideal VDDV source with every Q changing at the edge and writes the
results to ``doc/rdff_edge_charge.rst``. The run of that file gave 268.5 fC
and a peak of 1.78 mA at tt, against 192.7 fC and 1.90 mA for the kit's
flip-flop, and 241.2 fC against 173.8 fC at ss. The flip-flop therefore draws
about 1.4 times the kit's charge, which the macro's decoupling must cover.
