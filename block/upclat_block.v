// UPCLAT routed block

module upclat_block (
    input  CLK,
    input  CLKN,
    input  IREF,
    input  IIN,
    output Q,
    output QN,
    output DIV,
    output DIVN,
    output IOUT
);
    wire divider_clk, divider_clk_n;
    wire retime_clk, retime_clk_n;
    wire master_q, master_qn;
    wire slave_q, slave_qn;
    wire retime_master_q, retime_master_qn;
    wire retime_slave_q, retime_slave_qn;
    wire VBN;

    // Bias track and the current output
    upclat_bias_1 bias (.IREF(IREF), .VBN(VBN));
    upclat_tail_1 tail (.IIN(IIN), .OUT(IOUT), .VBN(VBN));

    // Clock buffers
    upclat_buf_1 divider_clock_buffer (.A(CLK), .AN(CLKN), .Y(divider_clk), .YN(divider_clk_n), .VBN(VBN));
    upclat_buf_1 retime_clock_buffer (.A(CLK), .AN(CLKN), .Y(retime_clk), .YN(retime_clk_n), .VBN(VBN));

    // Divide by 2, the slave's QN back to the master's D
    upclat_latch_1 master (.D(slave_qn), .DN(slave_q), .CK(divider_clk), .CKN(divider_clk_n),
        .Q(master_q), .QN(master_qn), .VBN(VBN));
    upclat_latch_1 slave (.D(master_q), .DN(master_qn), .CK(divider_clk_n), .CKN(divider_clk),
        .Q(slave_q), .QN(slave_qn), .VBN(VBN));

    // Retime on the rising edge of the input clock
    upclat_latch_1 retime_master (.D(slave_q), .DN(slave_qn), .CK(retime_clk_n), .CKN(retime_clk),
        .Q(retime_master_q), .QN(retime_master_qn), .VBN(VBN));
    upclat_latch_1 retime_slave (.D(retime_master_q), .DN(retime_master_qn), .CK(retime_clk), .CKN(retime_clk_n),
        .Q(retime_slave_q), .QN(retime_slave_qn), .VBN(VBN));

    // Output buffers
    upclat_buf_1 output_buffer (.A(retime_slave_q), .AN(retime_slave_qn), .Y(Q), .YN(QN), .VBN(VBN));
    upclat_buf_1 divider_buffer (.A(slave_q), .AN(slave_qn), .Y(DIV), .YN(DIVN), .VBN(VBN));
endmodule
