`timescale 1ns/1ps
module bench;
  reg clk, d, reset_b, set_b;
  wire q, q_n, plain_q, preset_q, preset_q_n, single_q, single_q_n;
  integer errors = 0;

  det_reset flop (.Q(q), .Q_N(q_n), .CLK(clk), .D(d), .RESET_B(reset_b));
  det_plain plain (.Q(plain_q), .CLK(clk), .D(d));
  det_preset preset (.Q(preset_q), .Q_N(preset_q_n), .CLK(clk), .D(d), .SET_B(set_b));
  set_rising single (.Q(single_q), .Q_N(single_q_n), .CLK(clk), .D(d), .RESET_B(reset_b));

  task check(input value, input wanted, input [127:0] name);
    if (value !== wanted) begin
      $display("wrong %0s = %b, wanted %b at %0t", name, value, wanted, $time);
      errors = errors + 1;
    end
  endtask

  initial begin
    clk = 0;
    d = 0;
    reset_b = 0;
    set_b = 1;
    #5 check(q, 1'b0, "q");
    check(q_n, 1'b1, "q_n");
    check(single_q, 1'b0, "single_q");
    reset_b = 1;

    // rising edge: Q rises 0.21 ns and Q_N falls 0.26 ns after it
    d = 1;
    #5 clk = 1;
    #0.2 check(q, 1'b0, "q");
    #0.02 check(q, 1'b1, "q");
    #0.03 check(q_n, 1'b1, "q_n");
    #0.02 check(q_n, 1'b0, "q_n");
    check(plain_q, 1'b1, "plain_q");
    check(single_q, 1'b1, "single_q");

    // falling edge: Q falls 0.24 ns and Q_N rises 0.27 ns after it, and the single-edge flip-flop holds
    #5 d = 0;
    #5 clk = 0;
    #0.23 check(q, 1'b1, "q");
    #0.02 check(q, 1'b0, "q");
    #0.01 check(q_n, 1'b0, "q_n");
    #0.02 check(q_n, 1'b1, "q_n");
    check(plain_q, 1'b0, "plain_q");
    check(single_q, 1'b1, "single_q");

    // asserted clear with the clock steady: Q falls 0.31 ns and Q_N rises 0.32 ns after RESET_B
    d = 1;
    #5 clk = 1;
    #5 check(q, 1'b1, "q");
    reset_b = 0;
    #0.3 check(q, 1'b1, "q");
    #0.015 check(q, 1'b0, "q");
    check(q_n, 1'b0, "q_n");
    #0.01 check(q_n, 1'b1, "q_n");
    check(single_q, 1'b0, "single_q");

    // neither edge captures while the clear is asserted
    #5 clk = 0;
    #5 clk = 1;
    #5 check(q, 1'b0, "q");
    check(q_n, 1'b1, "q_n");

    // the release of the clear with D high and the clock steady captures nothing
    reset_b = 1;
    #5 check(q, 1'b0, "q");
    check(q_n, 1'b1, "q_n");
    check(single_q, 1'b0, "single_q");

    // the next edge, a falling one, captures again
    clk = 0;
    #5 check(q, 1'b1, "q");
    check(q_n, 1'b0, "q_n");
    check(single_q, 1'b0, "single_q");

    // preset: Q rises 0.33 ns and Q_N falls 0.34 ns after SET_B, and its release captures nothing
    d = 0;
    #5 clk = 1;
    #5 check(preset_q, 1'b0, "preset_q");
    set_b = 0;
    #0.32 check(preset_q, 1'b0, "preset_q");
    #0.015 check(preset_q, 1'b1, "preset_q");
    check(preset_q_n, 1'b1, "preset_q_n");
    #0.01 check(preset_q_n, 1'b0, "preset_q_n");
    #5 set_b = 1;
    #5 check(preset_q, 1'b1, "preset_q");
    clk = 0;
    #5 check(preset_q, 1'b0, "preset_q");

    if (errors == 0) $display("bench passed");
    $finish;
  end
endmodule
