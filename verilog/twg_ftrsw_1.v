`timescale 1ns/1ps
`celldefine
module twg_ftrsw_1 (SLEEP_B, VSSV);
    input SLEEP_B;
    inout VSSV;

    // VSSV is pulled to 0 while SLEEP_B is high and floats while it is low
    bufif1 (VSSV, 1'b0, SLEEP_B);
endmodule
`endcelldefine
