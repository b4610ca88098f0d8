* stand-in header: the 2 um sg13_hv_pmos behind as much wiring resistance as
* its channel, so that Ron is twice the hand calculation
.subckt twg_hdrsw_1 SLEEP VDDV VDD VSS
R0 VDD bar 7.1k
X0 VDDV SLEEP bar VDD sg13_hv_pmos w=2u l=0.4u pre_layout=0
.ends twg_hdrsw_1
