twg::study::sleep_transistor nand3_sleep_hv hv
