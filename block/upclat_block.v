// UPCLAT routed block

module upclat_block (
    input  CLK,
    input  CLKN,
    input  EN,
    input  ENN,
    input  SEL,
    input  SELN,
    input  IREF,
    input  IIN,
    output Q,
    output QN,
    output LOCK,
    output LOCKN,
    output DIVQ,
    output DIVQN,
    output IOUT
);
    wire input_clock, input_clock_n;
    wire gated_clock, gated_clock_n;
    wire half_rate, half_rate_n;
    wire chain_clock, chain_clock_n;
    wire quarter_rate, quarter_rate_n;
    wire selected, selected_n;
    wire retime_clock, retime_clock_n;
    wire retimed, retimed_n;
    wire mismatch, mismatch_n;
    wire quadrature, quadrature_n;
    wire VBN;

    // Bias track and the current output
    upclat_bias_1 bias (.IREF(IREF), .VBN(VBN));
    upclat_tail_1 tail (.IIN(IIN), .OUT(IOUT), .VBN(VBN));

    // Receive the input clock, which holds its output high while CLK and CLKN stand at one level
    upclat_rx_1 clock_receiver (.A(CLK), .AN(CLKN), .Y(input_clock), .YN(input_clock_n), .VBN(VBN));

    // Enable the input clock
    // EN is static, so it drives the slower lower pair. Change it while CLK is low, or the gate passes a short pulse.
    upclat_and2_1 enable_gate (.A(input_clock), .AN(input_clock_n), .B(EN), .BN(ENN), .Y(gated_clock), .YN(gated_clock_n),
        .VBN(VBN));

    // Divide by 2, then by 2 again through a buffer
    upclat_div2_1 half_divider (.CK(gated_clock), .CKN(gated_clock_n), .Q(half_rate), .QN(half_rate_n), .VBN(VBN));
    upclat_buf_1 chain_buffer (.A(half_rate), .AN(half_rate_n), .Y(chain_clock), .YN(chain_clock_n), .VBN(VBN));
    upclat_div2_1 quarter_divider (.CK(chain_clock), .CKN(chain_clock_n), .Q(quarter_rate), .QN(quarter_rate_n),
        .VBN(VBN));

    // Select the divide-by-2 output while SEL is low and the divide-by-4 output while it is high
    upclat_mux2_1 rate_select (.A(half_rate), .AN(half_rate_n), .B(quarter_rate), .BN(quarter_rate_n),
        .S(SEL), .SN(SELN), .Y(selected), .YN(selected_n), .VBN(VBN));

    // Retime the selected output on the rising edge of the input clock
    upclat_buf_1 retime_clock_buffer (.A(input_clock), .AN(input_clock_n), .Y(retime_clock), .YN(retime_clock_n),
        .VBN(VBN));
    upclat_dff_1 retimer (.D(selected), .DN(selected_n), .CK(retime_clock), .CKN(retime_clock_n),
        .Q(retimed), .QN(retimed_n), .VBN(VBN));

    // Lock detect: high while the retimed output still differs from the selected one
    upclat_xor2_1 lock_detect (.A(retimed), .AN(retimed_n), .B(selected), .BN(selected_n),
        .Y(mismatch), .YN(mismatch_n), .VBN(VBN));

    // Quadrature phase: the divide-by-2 output taken half an input period later, while the enabled clock is low
    upclat_latch_1 quadrature_latch (.D(half_rate), .DN(half_rate_n), .CK(gated_clock_n), .CKN(gated_clock),
        .Q(quadrature), .QN(quadrature_n), .VBN(VBN));

    // Output buffers
    upclat_buf_1 output_buffer (.A(retimed), .AN(retimed_n), .Y(Q), .YN(QN), .VBN(VBN));
    upclat_buf_1 lock_buffer (.A(mismatch), .AN(mismatch_n), .Y(LOCK), .YN(LOCKN), .VBN(VBN));
    upclat_buf_1 quadrature_buffer (.A(quadrature), .AN(quadrature_n), .Y(DIVQ), .YN(DIVQN), .VBN(VBN));
endmodule
