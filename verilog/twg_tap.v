`timescale 1ns/1ps
`celldefine
module twg_tap ();
endmodule
`endcelldefine
