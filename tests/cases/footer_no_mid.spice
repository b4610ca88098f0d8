* stand-in for twg_ftrsw_1 whose middle node has another name
.subckt twg_ftrsw_1 SLEEP_B VSSV VDD VSS
Rtop VSSV stack 20e9
Rbottom stack VSS 1e9
.ends twg_ftrsw_1
