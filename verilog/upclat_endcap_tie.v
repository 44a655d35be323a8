// upclat_endcap_tie model
`timescale 1ns/10ps
`celldefine
module upclat_endcap_tie ();
endmodule
`endcelldefine
