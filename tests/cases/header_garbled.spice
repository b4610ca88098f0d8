* stand-in header with a garbled width
.subckt twg_hdrsw_1 SLEEP VDDV VDD VSS
X0 VDDV SLEEP VDD VDD sg13_hv_pmos w=0.6.u l=0.4u pre_layout=0
.ends twg_hdrsw_1
