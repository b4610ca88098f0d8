* stand-in header with a thin-oxide device
.subckt twg_hdrsw_1 SLEEP VDDV VDD VSS
X0 VDDV SLEEP VDD VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
.ends twg_hdrsw_1
