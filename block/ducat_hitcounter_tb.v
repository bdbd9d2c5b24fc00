`timescale 1ns/1ps
module ducat_hitcounter_tb;
  localparam real EDGE = 5.0;
  reg clk = 0, reset_b = 0, hit = 0, read = 0;
  wire [7:0] dout;
  wire ovf;
  integer expected = 0, cases = 0, failed = 0, i;
  reg ready;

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

  task reset_pulse;
    begin
      reset_b = 0;
      #(0.2 * EDGE);
      reset_b = 1;
    end
  endtask

  // The read strobe takes READ on a rising edge, so DOUT must show the count 1 ns after the first rising edge with
  // READ high and float 1 ns after the first one with READ low. ready is the case's own precondition.
  task check(input [8*64-1:0] name, input ready);
    reg [7:0] seen;
    reg floats;
    begin
      @(negedge clk);
      read = 1;
      @(posedge clk);
      #(1);
      seen = dout;
      @(negedge clk);
      read = 0;
      @(posedge clk);
      #(1);
      floats = (dout === 8'bzzzzzzzz);
      cases = cases + 1;
      if (ready && seen === expected[7:0] && floats)
        $display("case %0s: count %0d, expected %0d, PASS", name, seen, expected[7:0]);
      else begin
        failed = failed + 1;
        $display("case %0s: count %0d, expected %0d, FAIL%0s%0s", name, seen, expected[7:0],
                 floats ? "" : " (DOUT does not float with READ low)", ready ? "" : " (the case's condition did not hold)");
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
    check("after reset", 1);

    // a hit shorter than one clock edge interval
    pulse(0.4 * EDGE);
    expected = expected + 1;
    settle;
    check("hit shorter than an edge interval", 1);

    // a hit as long as one edge interval
    pulse(EDGE);
    expected = expected + 1;
    settle;
    check("hit of one edge interval", 1);

    // a hit ten times as long as an edge interval
    pulse(10 * EDGE);
    expected = expected + 1;
    settle;
    check("hit of ten edge intervals", 1);

    // Pairs of 1 ns hits 19 ns apart, at 100 phases 0.1 ns apart against the rising edge: the latch re-arms once the
    // second stage has seen it low, and at 18.9 ns some phases lose the second hit.
    for (i = 0; i < 100; i = i + 1) begin
      @(posedge clk);
      #(0.05 + 0.1 * i);
      pulse(1);
      #(18);
      pulse(1);
      settle;
    end
    expected = expected + 200;
    check("pairs of hits 19 ns apart at 100 phases", 1);

    // a reset as a 1 ns hit ends, 2 ns after an edge, before the first synchroniser stage has seen it
    @(negedge clk);
    #(0.2 * EDGE);
    pulse(1);
    ready = (dut.sync1 === 1'b0);
    reset_pulse;
    expected = 0;
    settle;
    check("reset with the latch set, before the first stage", ready);

    // a reset after the first stage has seen the hit and before the second has
    @(posedge clk);
    #(0.2 * EDGE);
    pulse(1);
    @(negedge clk);
    #(0.2 * EDGE);
    ready = (dut.sync1 === 1'b1 && dut.sync2 === 1'b0);
    reset_pulse;
    expected = 0;
    settle;
    check("reset with the latch set, after the first stage", ready);

    // counting goes on after those resets
    pulse(0.4 * EDGE);
    expected = expected + 1;
    settle;
    check("hit after the resets", 1);

    // a reset in the middle of a 50 ns hit, which has been counted before it
    reset_pulse;
    expected = 0;
    settle;
    @(negedge clk);
    #(0.2 * EDGE);
    hit = 1;
    #(30);
    ready = (dut.q[0] === 1'b1);
    reset_pulse;
    #(19);
    hit = 0;
    settle;
    check("reset during a 50 ns hit", ready);

    $display("cases %0d, failed %0d", cases, failed);
    $finish;
  end
endmodule
