// the flow puts instances named g_* in the gated domain and a_* in the always-on rows

module twg_demo (clk, d, sleep, save, restore, q_n, parity_n, vssv, VDD, VSS);
    input clk;
    input d;
    input sleep;
    input save;
    input restore;
    output q_n;
    output parity_n;
    inout vssv;
    inout VDD;
    inout VSS;

    wire sleep_n, sleep_int, save_int, restore_int, tie_hi, tie_lo;
    wire q0, q1, q2, q3, parity, held, held_n;

    // always-on control
    twg_slpdrv_4 a_sleep_drv (.A(sleep), .X(sleep_int));
    twg_hvinv_1 a_sleep_inv (.A(sleep), .Y(sleep_n));
    twg_hvbuf_2 a_save_buf (.A(save), .X(save_int));
    twg_hvbuf_2 a_restore_buf (.A(restore), .X(restore_int));
    twg_hdrsw_1 a_header_1 (.SLEEP(sleep_int));
    twg_hdrsw_4 a_header_4 (.SLEEP(sleep_int));
    twg_tiehi a_tie_hi (.HI(tie_hi));
    twg_tielo a_tie_lo (.LO(tie_lo));
    twg_hvinv_1 a_out_q (.A(held), .Y(q_n));
    twg_hvinv_1 a_out_parity (.A(parity), .Y(parity_n));

    // switched ground for a load outside the block, which has no VSSV domain
    twg_ftrsw_1 a_footer (.SLEEP_B(sleep_n), .VSSV(vssv));

    // gated register and logic; the middle stages keep their state in sleep
    sg13g2_dfrbpq_1 g_q0 (.CLK(clk), .D(d), .RESET_B(tie_hi), .Q(q0));
    twg_rdff_1 g_q1 (.CLK(clk), .D(q0), .SAVE(save_int), .RESTORE(restore_int), .Q(q1));
    twg_rdff_1 g_q2 (.CLK(clk), .D(q1), .SAVE(save_int), .RESTORE(restore_int), .Q(q2));
    sg13g2_dfrbpq_1 g_q3 (.CLK(clk), .D(q2), .RESET_B(tie_hi), .Q(q3));
    sg13g2_xor2_1 g_parity (.A(q3), .B(q0), .X(parity));
    sg13g2_nor2_1 g_hold (.A(q3), .B(tie_lo), .Y(held_n));
    sg13g2_inv_1 g_held (.A(held_n), .Y(held));
endmodule
