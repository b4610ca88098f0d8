twg::cell twg_hdrsw_1 5.76 {
    twg::header 4 5.76
}
