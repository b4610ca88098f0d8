Study cells
-----------

Every study cell is a three-input NAND whose logic devices copy the sizes of
``sg13g2_nand3_1`` (nMOS 0.74 µm, pMOS 1.12 µm, L 0.13 µm). A sleep device is
as wide as the widest device it serves (0.74 µm for an nMOS, 1.12 µm for a
pMOS). The structures follow the survey's descriptions (A survey of leakage
reduction techniques in CMOS digital circuits for nanoscale regime, sections
4.1, 4.2, 4.9 and 4.10) and, for the sleepy keeper, A Novel Approach for
Leakage Power Reduction Techniques in 65nm Technologies, section 2.1.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Technique
     - lv form
     - hv form
   * - base gate (``nand3_base_*``)
     - three series nMOS, three parallel pMOS, all lv
     - the same, all hv (nMOS L 0.45 µm, pMOS L 0.40 µm)
   * - forced stack (``nand3_stack_*``)
     - each device split into two in series of the same width, both lv
     - the device of each pair on the rail side is hv
   * - sleep transistor (``nand3_sleep_*``)
     - pMOS header (SLEEP) between VDD and the pMOS sources, nMOS footer
       (SLEEP_B) between the nMOS stack and VSS, lv
     - header and footer hv
   * - sleepy stack (``nand3_sleepystack_*``)
     - forced stack with a sleep device across the rail-side device of each
       pair, lv
     - sleep devices hv, stack devices lv
   * - sleepy keeper (``nand3_keeper_*``)
     - sleep header with an nMOS keeper in parallel, sleep footer with a
       pMOS keeper in parallel, keeper gates on Y, lv
     - sleep devices hv, keepers lv

The sources leave these choices open, and the study takes them as follows.

* The forced stack keeps the base gate's widths in both devices of a pair.
  Halving them would trade the delay penalty for area, and the plan fixes
  the widths.
* An lv sleep device has the minimum lv length (0.13 µm), the textbook form
  of each technique. Only the hv forms use the minimum hv lengths.
* A keeper has the size of the logic device of its polarity.
* Every pMOS body is on VDD and every nMOS body on VSS, including devices
  whose source sits on a virtual rail.

The hv sleep transistor is also drawn with its header and footer at 2, 4, 8
and 16 times these widths (``nand3_sleep2x_hv`` to ``nand3_sleep16x_hv``).
A wide device is split into parallel fingers of at most four times the base
width, each a device of its own in the row, so the 8 and 16 times cells
hold two and four fingers of each.

In sleep mode SLEEP is 1 and SLEEP_B is 0, which turns every sleep device
off. The base gate and the forced stack have no sleep device and are
measured as they are.

The study cells are standalone blocks drawn by ``layout/study.tcl``. The
devices stand in one row, hv nMOS, lv nMOS, lv pMOS and hv pMOS from left to
right, so that the sleep devices sit at the ends, and each terminal is
lifted on Metal2 to a Metal3 track of its net. This style is quick to draw for every topology and is the
same for every cell, but its tracks add several femtofarads of wiring to
every net. The delays are therefore longer than a compact cell would give,
and the drawn area serves only to rank the cells against each other.

Decision
--------

The switch style is decided at equal ss delay, which stands for equal
on-resistance, and not at the survey's equal width. The macro's header is
shared by the whole gated domain and its width is set by the droop loop, so
a sleep device as wide as the gate it serves says little about the header
that the macro will carry. The narrowest hv sleep transistor whose worst ss
delay is no worse than that of ``nand3_sleep_lv`` is compared with it. The
style with the lower leakage sum at tt is chosen, provided that it leaks no
more at ss, and the smaller area breaks a tie.

The figures below come from the run of signoff 1.6c on configuration nand3
in ``make test`` on 2026-12-21 (verdict PASS), and the section "Equal
on-resistance" above applies the rule to them twice.

Over the whole gate the rule chooses neither style. The worst ss delay of
``nand3_sleep_lv`` is 299.1 ps, and the hv sleep transistor takes 985, 614,
492, 383 and 333 ps at 1, 2, 4, 8 and 16 times the base width, so no width up
to 16 times reaches the lv delay. The worst arc of every hv cell from 8 times
up is C rising, which discharges Y through the nMOS stack and the footer. An
hv nMOS of L 0.45 µm at 1.08 V carries far less current per micron than the
lv footer, and the footer fingers add their junctions to the node under the
stack.

The headers are decided on the arcs that pass through the header, in which
Y rises through a logic pMOS and the header. Their worst ss delay is
198.3 ps in ``nand3_sleep_lv`` against 254.2 ps at 8 times and 188.5 ps at
16 times, so 16 times is the narrowest hv header that is no slower. At that
width the hv style leaks 7.86 pW at tt and 262.7 pW at ss, against 148.3 pW
and 329.3 pW for the lv style. These are the whole gate's sleep leakage,
with the footer at the same multiple as the header. The hv style leaks less
at tt and no more at ss, so the headers stay hv, and ``twg_hdrsw_1`` and
``twg_hdrsw_4`` are ``sg13_hv_pmos``. The hv style also leaks less at both
corners at every width of the study.

The footer ``twg_ftrsw_1`` stays hv as the plan's cell table gives it. Its
equal-delay point lies beyond 16 times the base width, and the macro does
not use a footer, so that width is not paid in the macro.

The sleep leakage of the hv form grows with width, from 89.2 pW at ss at the
base width to 262.7 pW at 16 times, because the off current of the header
and footer grows with them while that of the logic stays the same. A header
wider than the droop loop needs therefore gives back part of the advantage
at ss.

Equal width
~~~~~~~~~~~

At the survey's sizes, with the rule of the first study run (the lowest
sleep leakage among the cells whose worst ss delay is at most twice that of
``nand3_base_lv``), three cells are within the delay bound: the base gate,
``nand3_sleep_lv`` (1.24 times) and ``nand3_keeper_lv`` (1.55 times). Of
these ``nand3_sleep_lv`` leaks least at both corners (148 pW at tt and
329 pW at ss, against 153 pW and 1686 pW for the lv sleepy keeper). The hv
sleep transistor leaks far less (1.24 pW at tt and 89.2 pW at ss) but is
4.08 times slower at ss. Every other hv form misses the bound too, the hv
sleepy stack by least at 2.61 times. The first study run, before the sleep
devices moved to the ends of the row, gave the hv sleep transistor 4.67
times.

Two results stand out. The forced stack and the sleepy stack in lv leak more
than the base gate at tt and less only at ss, because at 25 °C the leakage of
the extra junctions outweighs the stacking effect, which grows with
temperature. The lv sleepy keeper leaks about as much as the base gate at
ss, because its keepers conduct across the sleep devices once Y floats.
