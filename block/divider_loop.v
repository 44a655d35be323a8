// A flip-flop with QN fed back to D, for OpenSTA's view of the divider loop

module divider_loop (
    input  CLK,
    input  CLKN,
    output Q,
    output QN
);
    wire VBN;

    upclat_dff_1 divider (.D(QN), .DN(Q), .CK(CLK), .CKN(CLKN), .Q(Q), .QN(QN), .VBN(VBN));
endmodule
