Design review
=============

The tables list the findings of the design review of the architecture,
including its parts "Review of the always-on site change" and "Review of the
switch style rule, the full-height header and VDDV decoupling", with the fix
that the architecture plan now carries and the test, bench, spec row, fault
or run of this project that answers each one.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - high
     - With CLK in the vector search and parked high, raising ISO clocks
       every flip-flop, which captures the parked D before SAVE and loses
       the stored word.
     - CLK is never searched and is always parked at 0. The search covers
       the data inputs only, with CLK, SAVE and RESTORE at 0.
     - The macro ``retention`` bench (spec row ``state_retained``) with D
       differing from the stored word as ISO rises, and a test of the
       minimum-leakage vector search that CLK is not in the vector.
     - Not built yet. Pending rows ``twgate_macro:spec:state_retained`` and
       ``twgate_macro:search``.
   * - DR2
     - high
     - A sleep bench of a few microseconds leaves VDDV near VDD because only
       leakage discharges it, and a balloon latch moved onto VDDV then keeps
       its data and passes.
     - Every sleep bench holds SLEEP until every piece of VDDV is below
       0.1 V, and wake-up is measured from that collapsed state.
     - Spec rows ``vddv_collapsed`` and ``state_retained`` of
       ``signoff/twgate_macro.toml``, and fault ``balloon_on_vddv``.
     - Not built yet.
   * - DR3
     - high
     - A clamp with its enable inverted also reads near VSS once VDDV has
       collapsed, because its A input follows VDDV down, and a clamp bench
       that looks only at SLEEP passes it.
     - The clamp bench also checks IDLE with 0xFF stored, where Q must be 0
       while VDDV is on, and checks that data passes in ACTIVE.
     - Spec rows ``clamp_hold`` and ``clamp_pass``, and fault
       ``iso_enable_inverted``.
     - Not built yet.
   * - DR4
     - high
     - The always-on row needed 85 to 112 µm under gated rows of about
       64 µm, and the area goal of 1.5 times the bank could not be met at
       any width.
     - The parking gates move into the gated rows as lv gates on VDDV, and
       free gated sites hold VDDV decoupling that shrinks the header. A
       width count written before the layout sets the floorplan, and the
       area goal is 2.0 times the bank.
     - The macro document's width count and the macro area goal.
     - Not built yet.
   * - DR5
     - medium
     - The search ranked vectors by their worst stored state while the IDLE
       bench compared them at one stored word, which could fail a correct
       design at 0x5A and miss the planted complement at 0xFF.
     - Search and bench use one figure, the larger of the macro's IDLE
       leakage with 0x00 and with 0xFF stored, for the parked uniform vector
       and for its complement.
     - Spec row ``idle_parking``, fault ``mlv_complement``, and tests of the
       search's argmin with unequal values in both orders.
     - Not built yet.
   * - DR6
     - medium
     - A C-only netlist merges the header drains, the VDDV rail and every
       flip-flop pin into one node and hides 13 to 16 mV of Metal1 drop
       along the rail.
     - The macro is extracted with ``parasitics = "rc"``, and droop is the
       largest drop over every ``VDDV__*`` piece.
     - Spec row ``droop`` on the macro extracted with
       ``parasitics = "rc"``, and one comparison of the rail drop with a
       hand calculation of I·R/2.
     - Not built yet.
   * - DR7
     - medium
     - A short from MID to VSS in the CDL merges the two nets, the bench's
       probe of MID disappears, and ngspice voids the run, which signoff
       counts as no catch.
     - The short is planted as an added hv nMOS from MID to VSS with its
       gate on VDD, which keeps the name MID and reads about 0 mV.
     - Spec row ``footer_mid`` of ``signoff/twgate.toml``, and fault
       ``footer_mid_short``.
     - Built: the patch adds the hv nMOS in the layout procedure and the
       CDL of ``twg_ftrsw_1``, MID keeps its name in the extracted netlist,
       and ``footer_sleep`` reads MID at 33.4 mV (tt) and 33.7 mV (ss)
       without the fault and below 0.001 mV with it in the run of
       ``signoff run signoff/twgate.toml`` in ``make test`` on
       2026-12-21, whose faults check catches it.
   * - DR8
     - medium
     - A ThickGateOx pull-back of 0.42 µm, the least that TGO.b allows
       against the kit's substrate ties, leaves 0.84 µm between the oxide of
       two always-on rows flipped about a shared rail, below TGO.e.
     - The pull-back is 0.45 µm at both rail edges, which gives 0.90 µm
       between flipped rows. The full-height headers bring their oxide down
       to 0.43 µm away from their sides, which keeps half of TGO.e (0.43 µm)
       toward another header flipped about VSS.
     - The ``abutment`` check of every always-on pair in every flip, and
       the DRC of the routed block, whose three always-on rows meet flipped
       about VDD and about VSS.
     - Covered by the ``abutment`` and ``routed`` checks, which pass in
       ``signoff run signoff/twgate.toml``.
   * - DR9
     - low
     - An lv balloon latch leaks about 27 pA a bit with its save and restore
       paths, which caps the sleep leakage ratio near 16, below its goal.
     - The balloon latch is built of hv devices inside the VDD NWell island
       that the flip-flop needs anyway.
     - Spec rows ``sleep_leakage_ratio`` and ``sleep_leakage_goal``.
     - Not built yet.
   * - DR10
     - high
     - ``filler_placement`` picks fillers by width alone and can put a kit
       filler between two always-on cells (TGO.e, TGO.b) or a ``twg_fill_1``
       beside a kit filler.
     - The block script places ``twg_fill_*`` on computed sites in every
       always-on row first, and then fills the gated domain with kit
       fillers in one ``filler_placement`` call.
     - The DRC of the routed block (signoff check ``routed``).
     - Covered by the ``routed`` check, which passes in
       ``signoff run signoff/twgate.toml``.
   * - DR11
     - medium
     - Because pdngen draws VDDV only over the domain, each header's Metal2
       VDDV pin is left open across the band, and block LVS finds VDDV in
       two pieces.
     - The domain is created before ``initialize_floorplan`` with an
       explicit ``-gap``, and the script adds a VDDV strap from every header
       pin across the band.
     - The LVS of the routed block (signoff check ``routed``).
     - Covered by the ``routed`` check, which passes in
       ``signoff run signoff/twgate.toml``.
   * - DR12
     - low
     - Oxide that crosses the VDD rail in one cell and stops short in
       another leaves 0.03 µm between the two when they meet flipped about
       VDD, and the thick-oxide VDD tie pushes its NWell past the outline.
     - The row template stops the oxide 0.45 µm short of both rails in
       every cell. Only the full-height headers go lower, to 0.43 µm from
       VSS and more than 0.465 µm from their sides, so a neighbour beside
       them still meets the template's edge.
     - The ``abutment`` check of every always-on pair in both flips.
     - Covered by the ``abutment`` check, which passes in
       ``signoff run signoff/twgate.toml``.

Second review of the plan
-------------------------

The cases below were filed against the architecture plan after the design
review of the architecture. They were found by reading the plan, before any part
they concern was built, and each fix is a rule written into the part's
description when it is built. The status column says which parts exist.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR13
     - high
     - A retention bench can pass with a RESTORE path that is dead or too
       weak to overpower the slave. After SAVE and a sleep that leaves VDDV
       just below 0.1 V, a matched lv slave latch can still be bistable,
       and ngspice has neither noise nor mismatch, so the slaves regenerate
       the word by themselves when VDDV rises.
     - In ``rdff_retention`` and in the macro ``retention`` bench, the
       complement of the saved word is clocked into the flip-flops after
       VDDV settles, CLK is stopped low, and RESTORE is pulsed after that.
       The words 0x5A, 0xA5 and 0x5A run in one simulation, so that SAVE
       also overwrites opposite data.
       The cell bench also fails its run when Q does not show the
       complement before RESTORE. Each sleep lasts 100 ms, because a
       balloon latch on VDDV re-formed its old state after sleeps of up to
       300 µs on the schematic at tt.
     - ``rdff_retention`` (``benches/rdff_retention.sp``, spec row
       ``rdff_retention``) in ``signoff run signoff/twgate.toml``, with the
       faults ``restore_disconnected`` and ``balloon_on_vddv``. The
       macro's ``state_retained`` row comes with the macro.
     - Cell level built: the bench meets its row at tt and ss and both
       faults are caught. The macro bench is listed in
       ``signoff/pending``.
   * - DR14
     - high
     - The VDD NWell island of the flip-flop has no legal spacing to the
       gated row across the shared VDDV rail. A kit cell's NWell reaches
       about 0.39 µm into the flip-flop's row, and with 1.8 µm of PWell
       (NW.b1) the island must end 1.59 µm above VSS, while an hv pMOS
       island needs about 1.54 µm of NWell and leaves no room for the VSS
       ties.
     - ``twg_rdff_1`` is a double-height cell with VSS, VDDV and VSS rails,
       and its VDD island is placed around the middle rail.
     - ``make abutment`` (``layout/abutment.py``), which places
       ``twg_rdff_1`` between kit cells on both sides in every flip, beside
       itself and under kit rows across both VSS rails, and runs the kit's
       decks; the DRC of the routed block in ``signoff run`` (check
       ``routed``). signoff's own ``abutment`` check also pairs the
       flip-flop with always-on cells, which no row does, so those items
       are ``tool:`` rows in ``signoff/pending``.
     - Built: the island keeps NW.b1 to every VDDV NWell in both checks.
   * - DR15
     - high
     - The IDLE bench cannot apply the complement vector to the macro it
       tests, because with ISO high the built-in parking gates fix every
       internal D. Driving D with ISO low tests the parking file instead of
       the gates, and a tiler that placed the wrong parking gates would
       pass.
     - A second macro is tiled and extracted with the complemented vector.
       Both macros are measured with ISO high and identical pin levels, and
       ``complement_pw`` is taken from the second.
     - Spec row ``idle_parking`` and fault ``mlv_complement``.
     - Not built yet, listed in ``signoff/pending``.
   * - DR16
     - medium
     - The droop budget relies on decoupling that the floorplan has no room
       for. At ss the limit is 0.108 V, and 0.2 pC an edge needs about
       1.85 pF nearby against about 0.3 pF on the rail. Without it the
       header must be about 220 µm wide (23.8 kΩ·µm over 108 Ω) and leaks
       about 2.7 nA at ss, a quarter of the bank. The bare-device operating
       point that ``make header-table`` runs at ss (``sg13_hv_pmos``, L
       0.40 µm, 125 °C, 1.08 V) gives 22.3 kΩ·µm on (50 mV across the channel) and
       14.6 pA/µm off, so about 206 µm and 3.0 nA, and the case holds.
     - Before layout, a VDDV capacitance target is set from the edge charge
       and the ss droop limit, and the macro's width count includes that
       decoupling and the nine parking gates.
     - The macro document's width count and spec row ``droop``.
     - Not built yet, listed in ``signoff/pending``.

Review of the switch style rule, the full-height header and VDDV decoupling
---------------------------------------------------------------------------

These findings come from the review of the plan's change after the first
study run, which moved the switch style decision to equal on-resistance,
made the header a full-height cell of whole units and put the decoupling on
VDDV. The reviewer ran ngspice on schematic netlists, with kit cells standing
in for parts not yet drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR17
     - high
     - The switch style rule compared sleep devices at the width of the
       devices they serve, which chose the lv sleep transistor. At equal
       on-resistance the hv pMOS is 7 times wider but leaks 0.010 times as
       much at tt and 0.26 times at ss, and an lv header sized for droop
       would leak about as much as the bank at ss.
     - The study adds the hv sleep transistor at 2, 4, 8 and 16 times and
       decides at equal ss delay: lower leakage at tt, no more at ss, area
       as the tie-breaker.
     - The study's equal on-resistance table and its two selections, over
       the whole gate and through the header, generated by ``make
       nand3-table`` from ``signoff run signoff/nand3.toml`` with the cells
       ``nand3_sleep2x_hv`` to ``nand3_sleep16x_hv``, and the decision
       section of the study's results.
     - Built. In the nand3 run of ``make test`` on 2026-12-21, no hv width
       up to 16 times reaches the lv sleep transistor's ss delay over the
       whole gate (333 ps at 16 times against 299 ps), because the hv
       footer slows Y falling. Through the header, 16 times is no slower
       (188.5 ps against 198.3 ps) and leaks 7.86 pW at tt and 262.7 pW at
       ss against 148.3 pW and 329.3 pW, so the headers stay hv.
   * - DR18
     - high
     - The decoupling target of 169 fC over 108 mV had no margin. The CLK
       parking gate adds about 26 fC at ss, and at tt 190 fC over 1.565 pF
       already gives 121 mV against 120 mV.
     - The target is the charge that the extracted macro draws from VDDV at
       a clock edge, the larger of tt and ss each over its own limit, with
       the decoupling taking at most 70% of the budget. It is checked again
       on the first extracted ``twg_rdff_1``, and the macro document gives
       the droop against header width.
     - Spec row ``droop`` and the macro document's table; for the cell,
       ``make edge-charge`` (``doc/rdff_edge_charge.rst``).
     - Cell figure measured: eight extracted ``twg_rdff_1`` draw 268.5 fC
       at tt and 241.2 fC at ss, about 1.4 times eight extracted
       ``sg13g2_dfrbpq_1``, so the 190 fC of the plan's target is low. The
       macro is listed in ``signoff/pending``.
   * - DR19
     - high
     - Thin-oxide decoupling tunnels whenever VDDV is on. The kit's
       ``sg13g2_decap_8`` draws 668 pA for 35.5 fF at tt, so 1.3 pF of it
       leaks about eight times the whole bank in IDLE and buries the
       difference between the parked and complement vectors.
     - ``twg_decap_8`` is thick-oxide gate capacitance; MIM capacitance
       over the gated rows is the option that takes no silicon. The IDLE
       bench reports the difference in pW beside the ratio.
     - The decap cell's leakage figure and spec row ``idle_parking``.
     - Not built yet, listed in ``signoff/pending``.
   * - DR20
     - medium
     - The area count still described single-height flip-flops. Eight
       double-height flip-flops of about 16 µm take 968 µm², 2.47 times the
       bank before the always-on row.
     - The width count is redone for the double-height flip-flop, with the
       decoupling and the header traded openly, before the macro layout.
       The area goal of 2.0 stays a goal and the binding figure is the
       reported ratio.
     - The macro document's width count and the macro area figure.
     - Not built yet, listed in ``signoff/pending``.
   * - DR21
     - medium
     - In the gated domain the pin name VDD means VDDV on kit cells but
       true VDD on ``twg_rdff_1``. A flow that joins the VDD pin of every
       gated instance to VDDV puts the balloon latch on VDDV, which is the
       planted fault, and nothing simulates the block to see it.
     - Supplies are joined by cell: ``connect_twg_supplies`` in
       ``flow/twgate.tcl`` keeps VDD on VDD and VDDV on VDDV for every
       ``twg_*`` cell and gives VDDV only to the VDD pins of other cells in
       the domain. It never moves a pin that is already joined and stops
       when a ``twg_rdff_1`` VDD pin is on VDDV. The routed block uses it.
     - ``tests/openroad.test``: supplies-1.1 (kit cells in the domain on
       VDDV, a stand-in ``twg_rdff_1`` and the twgate cells on VDD) and
       supplies-1.2 (a ``twg_rdff_1`` VDD pin on VDDV stops the
       procedure), and the routed block's LVS (check ``routed``) with two
       ``twg_rdff_1`` in the gated domain, their VDD pins strapped to VDD.
     - Built: the procedure's tests pass and the routed block passes LVS
       with the flip-flops' balloon latches on VDD.
   * - DR22
     - low
     - Below the template's NWell a full-height header's pMOS must stay
       1.085 µm from each cell side, so ``twg_hdrsw_1`` at 3.84 µm holds one
       1.98 µm finger and ``twg_hdrsw_4`` holds 14, and the cells stop being
       1 to 4.
     - The unit is one full-height finger, the two cells are widened to
       whole units in a 1 to 4 ratio, and the sizing loop counts units.
     - The header bench's on-resistance per cell (benches ``header_1``
       and ``header_4`` in ``signoff run signoff/twgate.toml``, and Header
       switches, section On-resistance and off current), and test
       extracted-1.2 of ``tests/header.test``, which holds the
       on-resistance of ``twg_hdrsw_1`` at four times that of
       ``twg_hdrsw_4`` within 5%.
     - Built: a unit is one finger of ``sg13_hv_pmos`` 1.98 µm wide (L
       0.40 µm). ``twg_hdrsw_1`` holds 4 units in 5.76 µm and
       ``twg_hdrsw_4`` 16 in 15.36 µm, with 0.364 and 0.546 µm of gate per
       µm² against 0.165 and 0.189 before. In ``make header-table`` on
       2026-12-21 the extracted cells give 1786 Ω and 446 Ω at tt, 2823 Ω
       and 706 Ω at ss, a ratio of 4.00.
