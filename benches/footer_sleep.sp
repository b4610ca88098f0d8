twg_ftrsw_1 middle node with the footer off and VSSV held at VDD

* MID is read at an operating point, with gmin and abstol far below the
* femtoamperes that the stack passes at tt, so that ngspice's own shunts do
* not pull MID. A transient would need milliseconds to charge the node.
.options gmin=1e-18 abstol=1e-18

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vvssv VSSV 0 {vdd}
Vsleep SLEEP_B 0 0

Xdut SLEEP_B VSSV VDD VSS twg_ftrsw_1

.control
set num_threads=1
op

* a netlist without MID, or an operating point that failed, leaves no figure
let mid_mv = -1e30
let mid_mv = v(xdut.mid) * 1000
if mid_mv < -1e29
  echo "Error: footer_sleep: no voltage of MID in twg_ftrsw_1"
  quit 1
end
echo "mid_mv = $&mid_mv"
.endc
.end
