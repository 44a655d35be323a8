// Block with a cell that has no LEF

module upclat_block (
    input  A,
    input  AN,
    output Y,
    output YN
);
    wire VBN;

    upclat_buf_1 input_buffer (.A(A), .AN(AN), .Y(Y), .YN(YN), .VBN(VBN));
    upclat_nocell_1 gate (.A(A), .AN(AN), .Y(), .YN(), .VBN(VBN));
endmodule
