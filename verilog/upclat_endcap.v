// upclat_endcap model
`timescale 1ns/10ps
`celldefine
module upclat_endcap ();
endmodule
`endcelldefine
