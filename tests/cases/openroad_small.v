// instances named a_* are always-on twgate cells, g_* sit in the gated domain
// and k_* are kit cells on the always-on supply

module openroad_small (a, b, clk, y, q);
    input a;
    input b;
    input clk;
    output y;
    output q;

    wire hi, a_n, nand, held;

    twg_tiehi a_hi (.HI(hi));
    twg_hvinv_1 a_in (.A(a), .Y(a_n));
    sg13g2_nand2_1 g_nand (.A(a_n), .B(hi), .Y(nand));
    twg_rdff_1 g_flop (.D(nand), .CLK(clk), .SAVE(hi), .RESTORE(hi), .Q(held));
    sg13g2_inv_1 k_inv (.A(b), .Y(y));
    twg_hvinv_1 a_out (.A(held), .Y(q));
endmodule
