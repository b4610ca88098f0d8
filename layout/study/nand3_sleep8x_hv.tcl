twg::study::sleep_transistor nand3_sleep8x_hv hv 8
