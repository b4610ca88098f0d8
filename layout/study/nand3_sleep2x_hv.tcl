twg::study::sleep_transistor nand3_sleep2x_hv hv 2
