twg::cell twg_slpdrv_4 4.80 {
    twg::hv_buffer 4 0.175
}
