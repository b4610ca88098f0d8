* stand-in twg_hdrsw_4: the 2 um sg13_hv_pmos four times
.subckt twg_hdrsw_4 SLEEP VDDV VDD VSS
X0 VDDV SLEEP VDD VDD sg13_hv_pmos w=2u l=0.4u m=4 pre_layout=0
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends twg_hdrsw_4
