// Routed block's logic against its intended function

`timescale 1ns/10ps

// The bias mirror has no logic and so no model; the cells' models ignore VBN
module upclat_bias_1 (IREF, VBN);
  input IREF;
  output VBN;
endmodule

module block_bench;
  reg CLK = 1'b0, EN = 1'b1, SEL = 1'b0;
  wire Q, QN, LOCK, LOCKN, DIVQ, DIVQN, IOUT;

  upclat_block block (.CLK(CLK), .CLKN(~CLK), .EN(EN), .ENN(~EN), .SEL(SEL), .SELN(~SEL), .IREF(1'b0), .IIN(1'b0),
    .Q(Q), .QN(QN), .LOCK(LOCK), .LOCKN(LOCKN), .DIVQ(DIVQ), .DIVQN(DIVQN), .IOUT(IOUT));

  // Reference: rising edges that passed the enable, the dividers' outputs after them, and the retimed value
  integer edges = 0;
  integer checks = 0;
  integer failures = 0;
  reg expected_retimed = 1'bx;
  reg half_before = 1'b0;

  function reference_half(input integer count);
    reference_half = count % 2;
  endfunction

  // The second divider toggles on each rising edge of the first, and both start with Q low
  function reference_quarter(input integer count);
    reference_quarter = ((count + 1) / 2) % 2;
  endfunction

  function reference_selected(input integer count);
    reference_selected = SEL ? reference_quarter(count) : reference_half(count);
  endfunction

  task compare(input [8*8-1:0] name, input actual, input actual_n, input wanted);
    begin
      checks = checks + 1;
      if (actual !== wanted || actual_n !== ~wanted) begin
        failures = failures + 1;
        $display("block bench: FAIL at %0.1f ns: %0s is %b/%b, wanted %b/%b", $realtime, name, actual, actual_n,
          wanted, ~wanted);
      end
    end
  endtask

  // Sample before a rising edge, with the input clock low and the quadrature latch transparent
  task before_rise(input judge);
    begin
      if (judge) begin
        compare("Q", Q, QN, expected_retimed);
        compare("LOCK", LOCK, LOCKN, expected_retimed ^ reference_selected(edges));
        compare("DIVQ", DIVQ, DIVQN, reference_half(edges));
      end
      #0.5 CLK = 1'b1;
      expected_retimed = reference_selected(edges);
      half_before = reference_half(edges);
      if (EN)
        edges = edges + 1;
    end
  endtask

  // Sample before a falling edge: the latch holds the divide-by-2 output from before the rising edge
  task before_fall(input judge);
    begin
      if (judge)
        compare("DIVQ", DIVQ, DIVQN, EN ? half_before : reference_half(edges));
      #0.5 CLK = 1'b0;
    end
  endtask

  // Run periods of 4 ns from a falling edge, with EN and SEL changed half a nanosecond after it
  task run(input integer periods, input enable, input select, input judge);
    integer period;
    begin
      $display("block bench: %0d periods with EN %b and SEL %b", periods, enable, select);
      #0.5 EN = enable;
      SEL = select;
      #1.0;
      for (period = 0; period < periods; period = period + 1) begin
        if (period > 0)
          #1.5;
        before_rise(judge);
        #1.5;
        before_fall(judge);
      end
    end
  endtask

  initial begin
    // Let the retimer take its first value
    run(2, 1'b1, 1'b0, 1'b0);
    run(12, 1'b1, 1'b0, 1'b1);
    run(12, 1'b1, 1'b1, 1'b1);
    run(6, 1'b0, 1'b1, 1'b1);
    run(6, 1'b1, 1'b1, 1'b1);
    run(8, 1'b1, 1'b0, 1'b1);
    if (failures == 0)
      $display("block bench: PASS, %0d checks", checks);
    else
      $display("block bench: FAIL, %0d of %0d checks", failures, checks);
    $finish;
  end
endmodule
