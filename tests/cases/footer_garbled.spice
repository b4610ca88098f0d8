* stand-in for twg_ftrsw_1 cut off inside a device line
.subckt twg_ftrsw_1 SLEEP_B VSSV VDD VSS
Rtop VSSV MID 20e9
Rbottom MID
