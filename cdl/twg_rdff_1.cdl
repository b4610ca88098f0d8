.SUBCKT twg_rdff_1 D CLK SAVE RESTORE Q VDDV VDD VSS
*.PININFO D:I CLK:I SAVE:I RESTORE:I Q:O VDDV:B VDD:B VSS:B
* clock and restore inverters, lv on VDDV
MN0 cb CLK VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP0 cb CLK VDDV VDDV sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN1 cp cb VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP1 cp cb VDDV VDDV sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN2 rb RESTORE VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 rb RESTORE VDDV VDDV sg13_lv_pmos m=1 w=420n l=130n ng=1
* master: clocked input inverter, inverter and clocked keeper
MP3 ma D VDDV VDDV sg13_lv_pmos m=1 w=420n l=130n ng=1
MP4 m1 cp ma VDDV sg13_lv_pmos m=1 w=420n l=130n ng=1
MN4 m1 cb mb VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN3 mb D VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN5 m2 m1 VSS VSS sg13_lv_nmos m=1 w=1.11u l=130n ng=1
MP5 m2 m1 VDDV VDDV sg13_lv_pmos m=1 w=1.5u l=130n ng=1
MP6 mc m2 VDDV VDDV sg13_lv_pmos m=1 w=420n l=130n ng=1
MP7 m1 cb mc VDDV sg13_lv_pmos m=1 w=420n l=130n ng=1
MN7 m1 cp md VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN6 md m2 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
* slave: transmission gate, inverter, keeper that RESTORE also turns off
MN8 s1 cp m2 VSS sg13_lv_nmos m=1 w=1.11u l=130n ng=1
MP8 s1 cb m2 VDDV sg13_lv_pmos m=1 w=1.5u l=130n ng=1
MN9 s2 s1 VSS VSS sg13_lv_nmos m=1 w=1.11u l=130n ng=1
MP9 s2 s1 VDDV VDDV sg13_lv_pmos m=1 w=1.68u l=130n ng=1
MP10 sa RESTORE VDDV VDDV sg13_lv_pmos m=1 w=420n l=130n ng=1
MP11 sb cp sa VDDV sg13_lv_pmos m=1 w=420n l=130n ng=1
MP12 s1 s2 sb VDDV sg13_lv_pmos m=1 w=420n l=130n ng=1
MN12 s1 s2 sc VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN11 sc cb sd VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN10 sd rb VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
* output
MN13 Q s2 VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP13 Q s2 VDDV VDDV sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* balloon latch, hv on VDD: SAVE writes it from s2 through a transmission gate
MN20 vb SAVE VSS VSS sg13_hv_nmos m=1 w=360n l=450n ng=1
MP20 vb SAVE VDD VDD sg13_hv_pmos m=1 w=600n l=400n ng=1
MN21 b SAVE s2 VSS sg13_hv_nmos m=1 w=360n l=450n ng=1
MP21 b vb s2 VDD sg13_hv_pmos m=1 w=600n l=400n ng=1
MN22 bn b VSS VSS sg13_hv_nmos m=1 w=360n l=450n ng=1
MP22 bn b VDD VDD sg13_hv_pmos m=1 w=600n l=400n ng=1
MP23 ba SAVE VDD VDD sg13_hv_pmos m=1 w=600n l=400n ng=1
MP24 b bn ba VDD sg13_hv_pmos m=1 w=600n l=400n ng=1
MN24 b bn bb VSS sg13_hv_nmos m=1 w=360n l=450n ng=1
MN23 bb vb VSS VSS sg13_hv_nmos m=1 w=360n l=450n ng=1
* restore driver, hv on VDD: RESTORE drives s1 from the balloon
MN25 vr RESTORE VSS VSS sg13_hv_nmos m=1 w=360n l=450n ng=1
MP25 vr RESTORE VDD VDD sg13_hv_pmos m=1 w=600n l=400n ng=1
MP26 ra vr VDD VDD sg13_hv_pmos m=1 w=600n l=400n ng=1
MP27 s1 b ra VDD sg13_hv_pmos m=1 w=600n l=400n ng=1
MN27 s1 b rc VSS sg13_hv_nmos m=1 w=600n l=450n ng=1
MN26 rc RESTORE VSS VSS sg13_hv_nmos m=1 w=600n l=450n ng=1
.ENDS
