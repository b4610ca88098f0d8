* two subcircuits in one netlist
.subckt twg_hdrsw_1 SLEEP VDDV VDD VSS
X0 VDDV SLEEP VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends twg_hdrsw_1
.subckt twg_hdrsw_4 SLEEP VDDV VDD VSS
X0 VDDV SLEEP VDD VDD sg13_hv_pmos w=8u l=0.4u
.ends twg_hdrsw_4
