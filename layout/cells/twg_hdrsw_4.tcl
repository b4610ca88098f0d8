twg::cell twg_hdrsw_4 15.36 {
    twg::header 16 15.36
}
