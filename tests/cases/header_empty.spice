* stand-in header with wiring and no device
.subckt twg_hdrsw_1 SLEEP VDDV VDD VSS
Cw0 SLEEP VDD 1e-16
.ends twg_hdrsw_1
