* stand-in header: one sg13_hv_pmos of 2 um
.subckt twg_hdrsw_1 SLEEP VDDV VDD VSS
X0 VDDV SLEEP VDD VDD sg13_hv_pmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=0.4u pre_layout=0
Cw0 SLEEP VDD 1e-16
Cw1 VDD VSS 1e-17
Rsubstrate untied_substrate 0 1m
.ends twg_hdrsw_1
