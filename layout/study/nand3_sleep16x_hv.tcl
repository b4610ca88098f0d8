twg::study::sleep_transistor nand3_sleep16x_hv hv 16
