// upclat_buf_1 behavioural model
`timescale 1ns/10ps
`celldefine
module upclat_buf_1 (A, AN, Y, YN, VBN);
  input A, AN, VBN;
  output Y, YN;

  // A pair that does not differ leaves both outputs at mid-swing
  assign Y = (A ^ AN) ? A : 1'bx;
  assign YN = (A ^ AN) ? AN : 1'bx;
endmodule
`endcelldefine
