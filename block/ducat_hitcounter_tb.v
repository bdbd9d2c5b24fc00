`timescale 1ns/1ps
module ducat_hitcounter_tb;
  localparam real EDGE = 5.0;
  reg clk = 0, reset_b = 0, hit = 0, read = 0;
  wire [7:0] dout;
  wire ovf;
  integer expected = 0, cases = 0, failed = 0, i;

  ducat_hitcounter dut (.CLK(clk), .RESET_B(reset_b), .HIT(hit), .READ(read), .DOUT(dout), .OVF(ovf));

  always #(EDGE) clk = ~clk;

  task pulse(input real width);
    begin
      hit = 1;
      #(width);
      hit = 0;
    end
  endtask

  // long enough for the synchroniser to count a hit and re-arm the latch: eight edges
  task settle;
    #(8 * EDGE);
  endtask

  // DOUT must show the count while READ is high and float while it is low; the read strobe takes one rising edge
  task check(input [8*64-1:0] name);
    reg [7:0] seen;
    reg floats;
    begin
      read = 1;
      #(4 * EDGE);
      seen = dout;
      read = 0;
      #(4 * EDGE);
      floats = (dout === 8'bzzzzzzzz);
      cases = cases + 1;
      if (seen === expected[7:0] && floats)
        $display("case %0s: count %0d, expected %0d, PASS", name, seen, expected[7:0]);
      else begin
        failed = failed + 1;
        $display("case %0s: count %0d, expected %0d, FAIL%0s", name, seen, expected[7:0], floats ? "" : " (DOUT does not float with READ low)");
      end
    end
  endtask

  // each case prints 'case NAME: count C, expected E, PASS|FAIL', and the bench ends with 'cases N, failed F'
  initial begin
    // reset away from the clock edges
    #(2.5);
    #(4 * EDGE);
    reset_b = 1;
    #(4 * EDGE);
    check("after reset");

    // a hit shorter than one clock edge interval
    pulse(0.4 * EDGE);
    expected = expected + 1;
    settle;
    check("hit shorter than an edge interval");

    // a hit as long as one edge interval
    pulse(EDGE);
    expected = expected + 1;
    settle;
    check("hit of one edge interval");

    // a hit ten times as long as an edge interval
    pulse(10 * EDGE);
    expected = expected + 1;
    settle;
    check("hit of ten edge intervals");

    // hits at the shortest spacing the synchroniser allows: the latch is reset once the second stage has seen the
    // hit, about two edges after it, and re-armed once that stage has seen the latch low, two edges later; 4.4 edge
    // intervals from start to start also moves each hit's phase against the clock by 2 ns
    for (i = 0; i < 10; i = i + 1) begin
      pulse(0.2 * EDGE);
      #(4.2 * EDGE);
    end
    expected = expected + 10;
    settle;
    check("ten hits 4.4 edge intervals apart");

    // a reset while the hit latch is set, before the synchroniser's first stage has seen the hit
    #(0.1 * EDGE);
    pulse(0.2 * EDGE);
    reset_b = 0;
    #(0.2 * EDGE);
    reset_b = 1;
    expected = 0;
    settle;
    check("reset with the latch set, before the first stage");

    // a reset while the hit latch is set, after the first stage has seen the hit and before the second has
    @(posedge clk);
    #(0.2 * EDGE);
    pulse(0.2 * EDGE);
    @(negedge clk);
    #(0.5 * EDGE);
    reset_b = 0;
    #(0.2 * EDGE);
    reset_b = 1;
    expected = 0;
    settle;
    check("reset with the latch set, after the first stage");

    // counting goes on after those resets
    pulse(0.4 * EDGE);
    expected = expected + 1;
    settle;
    check("hit after the resets");

    $display("cases %0d, failed %0d", cases, failed);
    $finish;
  end
endmodule
