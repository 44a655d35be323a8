// upclat_tail_1 model
`timescale 1ns/10ps
`celldefine
module upclat_tail_1 (IIN, OUT, VBN);
  input IIN;
  output OUT;
  inout VBN;

  // A current mirror has no logic; the tail bench judges it
endmodule
`endcelldefine
