* stand-in header in CDL: two fingers of 2 um on one continued line
.SUBCKT twg_hdrsw_1 SLEEP VDDV VDD VSS
*.PININFO SLEEP:I VDDV:B VDD:B VSS:B
MP0 VDDV SLEEP VDD VDD sg13_hv_pmos
+ w=4e-6 l=0.4u ng=2
.ENDS
