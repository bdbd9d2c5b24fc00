`timescale 1ns/1ps
module bench;
  reg a, te_b;
  wire x, z;
  integer errors = 0;

  sg13g2_buf_4 buffer (.X(x), .A(a));
  sg13g2_ebufn_4 driver (.Z(z), .A(a), .TE_B(te_b));

  task check(input value, input wanted, input [63:0] name);
    if (value !== wanted) begin
      $display("wrong %0s = %b, wanted %b at %0t", name, value, wanted, $time);
      errors = errors + 1;
    end
  endtask

  initial begin
    a = 0;
    te_b = 0;
    #5 check(x, 1'b0, "x");
    check(z, 1'b0, "z");

    // x follows a only after its specify delay
    a = 1;
    #0.01 check(x, 1'b0, "x");
    #5 check(x, 1'b1, "x");
    check(z, 1'b1, "z");

    // driver off
    te_b = 1;
    #5 check(z, 1'bz, "z");
    a = 0;
    #5 check(x, 1'b0, "x");
    check(z, 1'bz, "z");

    te_b = 0;
    #5 check(z, 1'b0, "z");
    if (errors == 0) $display("bench passed");
    $finish;
  end
endmodule
