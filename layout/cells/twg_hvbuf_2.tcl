twg::cell twg_hvbuf_2 3.36 {
    twg::hv_buffer 2 0.285
}
