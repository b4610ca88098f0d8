* stand-in header of L 0.45 um, which the hand calculation does not cover
.subckt twg_hdrsw_1 SLEEP VDDV VDD VSS
X0 VDDV SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends twg_hdrsw_1
