* stand-in header: the 2 um sg13_hv_pmos behind ports in another order
.subckt twg_hdrsw_1 VDD VSS SLEEP VDDV
X0 VDDV SLEEP VDD VDD sg13_hv_pmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=0.4u pre_layout=0
Cw0 SLEEP VDD 1e-16
.ends twg_hdrsw_1
