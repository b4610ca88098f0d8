twg::study::sleep_transistor nand3_sleep4x_hv hv 4
