* stand-in for twg_ftrsw_1: a divider from VSSV that sets MID to standin_mid
* volts while VSSV is at VDD
.param standin_mid=0.0101

.subckt twg_ftrsw_1 SLEEP_B VSSV VDD VSS
Rtop VSSV MID {1e9 * (vdd / standin_mid - 1)}
Rbottom MID VSS 1e9
.ends twg_ftrsw_1
