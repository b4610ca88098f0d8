// twg_demo with the VDD pin of one retention flip-flop tied to VDDV in the netlist

module twg_demo (clk, d, sleep, save, restore, q_n, parity_n, VDD, VSS);
    input clk;
    input d;
    input sleep;
    input save;
    input restore;
    output q_n;
    output parity_n;
    inout VDD;
    inout VSS;

    wire sleep_n, sleep_int, save_n, save_int, restore_n, restore_int, tie_hi, tie_lo;
    wire q0, q1, q2, q3, parity, held, held_n;
    wire VDDV;

    // always-on control
    twg_hvinv_1 a_sleep_inv (.A(sleep), .Y(sleep_n));
    twg_hvinv_1 a_sleep_buf (.A(sleep_n), .Y(sleep_int));
    twg_hvinv_1 a_save_inv (.A(save), .Y(save_n));
    twg_hvinv_1 a_save_buf (.A(save_n), .Y(save_int));
    twg_hvinv_1 a_restore_inv (.A(restore), .Y(restore_n));
    twg_hvinv_1 a_restore_buf (.A(restore_n), .Y(restore_int));
    twg_hdrsw_1 a_header_1 (.SLEEP(sleep_int));
    twg_hdrsw_4 a_header_4 (.SLEEP(sleep_int));
    twg_tiehi a_tie_hi (.HI(tie_hi));
    twg_tielo a_tie_lo (.LO(tie_lo));
    twg_hvinv_1 a_out_q (.A(held), .Y(q_n));
    twg_hvinv_1 a_out_parity (.A(parity), .Y(parity_n));

    // gated register and logic; the middle stages keep their state in sleep
    sg13g2_dfrbpq_1 g_q0 (.CLK(clk), .D(d), .RESET_B(tie_hi), .Q(q0));
    twg_rdff_1 g_q1 (.CLK(clk), .D(q0), .SAVE(save_int), .RESTORE(restore_int), .Q(q1), .VDD(VDDV), .VDDV(VDDV));
    twg_rdff_1 g_q2 (.CLK(clk), .D(q1), .SAVE(save_int), .RESTORE(restore_int), .Q(q2));
    sg13g2_dfrbpq_1 g_q3 (.CLK(clk), .D(q2), .RESET_B(tie_hi), .Q(q3));
    sg13g2_xor2_1 g_parity (.A(q3), .B(q0), .X(parity));
    sg13g2_nor2_1 g_hold (.A(q3), .B(tie_lo), .Y(held_n));
    sg13g2_inv_1 g_held (.A(held_n), .Y(held));
endmodule
