* stand-in header: the 2 um sg13_hv_pmos twice, as two devices with drain
* and source swapped in one
.subckt twg_hdrsw_1 SLEEP VDDV VDD VSS
X0 VDDV SLEEP VDD VDD sg13_hv_pmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=0.4u pre_layout=0
X1 VDD SLEEP VDDV VDD sg13_hv_pmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2000n l=400n pre_layout=0
.ends twg_hdrsw_1
