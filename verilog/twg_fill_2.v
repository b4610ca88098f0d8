`timescale 1ns/1ps
`celldefine
module twg_fill_2 ();
endmodule
`endcelldefine
