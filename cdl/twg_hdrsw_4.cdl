.SUBCKT twg_hdrsw_4 SLEEP VDDV VDD VSS
*.PININFO SLEEP:I VDDV:B VDD:B VSS:B
MP0 VDDV SLEEP VDD VDD sg13_hv_pmos m=16 w=1980n l=400n ng=1
.ENDS
