.SUBCKT twg_ftrsw_1 SLEEP_B VSSV VDD VSS
*.PININFO SLEEP_B:I VSSV:B VDD:B VSS:B
MN0 VSSV SLEEP_B MID VSS sg13_hv_nmos m=1 w=360n l=450n ng=1
MN1 MID SLEEP_B VSS VSS sg13_hv_nmos m=1 w=360n l=450n ng=1
.ENDS
