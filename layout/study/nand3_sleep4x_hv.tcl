twg::study::cell nand3_sleep4x_hv {A B C SLEEP SLEEP_B Y VDD VSS} {
    {sg13_lv_nmos Y A n1}
    {sg13_lv_nmos n1 B n2}
    {sg13_lv_nmos n2 C vssv}
    {sg13_lv_pmos Y A vddv}
    {sg13_lv_pmos Y B vddv}
    {sg13_lv_pmos Y C vddv}
    {sg13_hv_pmos vddv SLEEP VDD 4}
    {sg13_hv_nmos vssv SLEEP_B VSS 4}
}
