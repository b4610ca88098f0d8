* stand-in header whose gate is on VSS, so SLEEP never turns it off
.subckt twg_hdrsw_1 SLEEP VDDV VDD VSS
X0 VDDV VSS VDD VDD sg13_hv_pmos w=2u l=0.4u pre_layout=0
Cw0 SLEEP VDD 1e-16
.ends twg_hdrsw_1
