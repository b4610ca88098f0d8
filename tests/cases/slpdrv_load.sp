twg_slpdrv_4 X into a capacitor at the header load
.include header.spice
.include netlist.spice
.include load.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vin a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 21n {vdd} {21n + ramp} 0)
x1 a x vdd 0 twg_slpdrv_4
cl x 0 {load}

.control
set num_threads=1
tran 1p 40.1n 0 5p
let half = 0.5 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
meas tran delay_rise trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran slew_rise trig v(x) val=$&low rise=1 targ v(x) val=$&high rise=1
meas tran end_rise find v(x) at=20n
meas tran delay_fall trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
meas tran slew_fall trig v(x) val=$&high fall=1 targ v(x) val=$&low fall=1
meas tran end_fall find v(x) at=40n
echo "slpdrv delay_rise = $&delay_rise"
echo "slpdrv slew_rise = $&slew_rise"
echo "slpdrv end_rise = $&end_rise"
echo "slpdrv delay_fall = $&delay_fall"
echo "slpdrv slew_fall = $&slew_fall"
echo "slpdrv end_fall = $&end_fall"
echo "slpdrv done = 1"
.endc
.end
