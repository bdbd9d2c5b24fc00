`timescale 1ns/1ps
module bench;
  reg clk, d, reset_b;
  wire q, q_n;
  integer errors = 0;

  `CELL flop (.Q(q), .Q_N(q_n), .CLK(clk), .D(d), .RESET_B(reset_b));

  task check(input wanted);
    if (q !== wanted || q_n !== ~wanted) begin
      $display("wrong q = %b and q_n = %b, wanted %b at %0t", q, q_n, wanted, $time);
      errors = errors + 1;
    end
  endtask

  // each output moves only after its specify delay, and well within 4 ns
  task settles(input wanted, input held);
    begin
      #0.001 check(held);
      #4 check(wanted);
    end
  endtask

  initial begin
    clk = 0;
    d = 1;
    reset_b = 0;
    #4 check(1'b0);
    reset_b = 1;
    #4 check(1'b0);

    clk = 1;
    settles(1'b1, 1'b0);
    d = 0;
    clk = 0;
    settles(1'b0, 1'b1);
    d = 1;
    clk = 1;
    settles(1'b1, 1'b0);

    // clear with the clock steady, then edges of both kinds while it is asserted
    reset_b = 0;
    settles(1'b0, 1'b1);
    clk = 0;
    #4 check(1'b0);
    clk = 1;
    #4 check(1'b0);

    // the release with D high and the clock steady captures nothing
    reset_b = 1;
    #4 check(1'b0);
    clk = 0;
    settles(1'b1, 1'b0);

    if (errors == 0) $display("bench passed");
    $finish;
  end
endmodule
