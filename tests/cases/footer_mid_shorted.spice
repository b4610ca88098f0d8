* stand-in for twg_ftrsw_1 with the planted fault: the stack's divider, and a
* device that is always on from MID to VSS
.subckt twg_ftrsw_1 SLEEP_B VSSV VDD VSS
Rtop VSSV MID 20e9
Rbottom MID VSS 1e9
Rshort MID VSS 10e6
.ends twg_ftrsw_1
