.SUBCKT nand3_sleep2x_hv A B C SLEEP SLEEP_B Y VDD VSS
*.PININFO A:I B:I C:I SLEEP:I SLEEP_B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN2 n2 C vssv VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP0 Y A vddv VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP1 Y B vddv VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP2 Y C vddv VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MPH vddv SLEEP VDD VDD sg13_hv_pmos m=1 w=2.24u l=400n ng=1
MNF vssv SLEEP_B VSS VSS sg13_hv_nmos m=1 w=1.48u l=450n ng=1
.ENDS
