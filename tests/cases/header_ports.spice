* stand-in header without its VSS port
.subckt twg_hdrsw_1 SLEEP VDDV VDD
X0 VDDV SLEEP VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends twg_hdrsw_1
