.SUBCKT twg_slpdrv_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_hv_nmos m=1 w=360n l=450n ng=1
MP0 net1 A VDD VDD sg13_hv_pmos m=1 w=600n l=400n ng=1
MN1 X net1 VSS VSS sg13_hv_nmos m=4 w=360n l=450n ng=1
MP1 X net1 VDD VDD sg13_hv_pmos m=4 w=600n l=400n ng=1
.ENDS
