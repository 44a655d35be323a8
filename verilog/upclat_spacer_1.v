// upclat_spacer_1 model
`timescale 1ns/10ps
`celldefine
module upclat_spacer_1 ();
endmodule
`endcelldefine
