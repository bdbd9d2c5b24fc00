`timescale 1ns/1ps
module bench;
  reg clk, t, reset_b;
  wire q, co;
  integer errors = 0;

  `CELL counter (.Q(q), .CO(co), .CLK(clk), .T(t), .RESET_B(reset_b));

  task check(input wanted_q, input wanted_co);
    if (q !== wanted_q || co !== wanted_co) begin
      $display("wrong q = %b and co = %b, wanted %b and %b at %0t", q, co, wanted_q, wanted_co, $time);
      errors = errors + 1;
    end
  endtask

  // each output moves only after its specify delay, and well within 4 ns
  task settles(input wanted_q, input wanted_co, input held_q, input held_co);
    begin
      #0.001 check(held_q, held_co);
      #4 check(wanted_q, wanted_co);
    end
  endtask

  initial begin
    clk = 0;
    t = 0;
    reset_b = 0;
    #4 check(1'b0, 1'b0);
    reset_b = 1;
    #4 check(1'b0, 1'b0);
    t = 1;
    #4 check(1'b0, 1'b0);

    // T high: a toggle on every edge, rising and falling
    clk = 1;
    settles(1'b1, 1'b1, 1'b0, 1'b0);
    clk = 0;
    settles(1'b0, 1'b0, 1'b1, 1'b1);
    clk = 1;
    settles(1'b1, 1'b1, 1'b0, 1'b0);

    // T low: CO follows T at once, and Q holds through edges of both kinds
    t = 0;
    settles(1'b1, 1'b0, 1'b1, 1'b1);
    clk = 0;
    settles(1'b1, 1'b0, 1'b1, 1'b0);
    clk = 1;
    settles(1'b1, 1'b0, 1'b1, 1'b0);
    t = 1;
    settles(1'b1, 1'b1, 1'b1, 1'b0);
    clk = 0;
    settles(1'b0, 1'b0, 1'b1, 1'b1);
    t = 0;
    #4 check(1'b0, 1'b0);
    clk = 1;
    settles(1'b0, 1'b0, 1'b0, 1'b0);
    t = 1;
    #4 check(1'b0, 1'b0);
    clk = 0;
    settles(1'b1, 1'b1, 1'b0, 1'b0);

    // clear with the clock steady, then edges of both kinds while it is asserted
    reset_b = 0;
    settles(1'b0, 1'b0, 1'b1, 1'b1);
    clk = 1;
    #4 check(1'b0, 1'b0);
    clk = 0;
    #4 check(1'b0, 1'b0);

    // the release with T high and the clock steady toggles nothing
    reset_b = 1;
    #4 check(1'b0, 1'b0);
    clk = 1;
    settles(1'b1, 1'b1, 1'b0, 1'b0);

    if (errors == 0) $display("bench passed");
    $finish;
  end
endmodule
