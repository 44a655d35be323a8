// upclat_latch_1 behavioural model
`timescale 1ns/10ps
`celldefine
module upclat_latch_1 (D, DN, CK, CKN, Q, QN, VBN);
  input D, DN, CK, CKN, VBN;
  output Q, QN;
  reg state;

  // Follow D while CK is high and hold while it is low; a pair that does not differ is unknown
  always @(*) begin
    if (!(CK ^ CKN))
      state = 1'bx;
    else if (CK)
      state = (D ^ DN) ? D : 1'bx;
  end

  assign Q = state;
  assign QN = ~state;
endmodule
`endcelldefine
