`timescale 1ns/1ps
`celldefine
module twg_fill_4 ();
endmodule
`endcelldefine
