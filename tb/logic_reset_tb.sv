// Reset test
`timescale 1ns/1ps

module logic_reset_tb;

  `include "ctrl_dut.svh"

  localparam int WIDTH = 46;

  int          seed;
  int          reset_cycles;
  int          run_cycles;
  bit          released = 1'b0;
  int          edges    = 0;
  logic [WIDTH-1:0] unknown = '0;
  logic [WIDTH-1:0] outputs;

  assign outputs = {top1, trk1, up1, dn1, clk_comp1, amp, top2, trk2, up2, dn2, clk_comp2, dout, dvalid};

  // Mark every output bit that is X or Z
  task automatic scan();
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
    edges++;
  endtask

  // Scan just after and just before every edge once reset is released
  always @(clk) begin
    #1;
    if (released)
      scan();
    #3;
    if (released)
      scan();
  end

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("reset_cycles=%d", reset_cycles))
      reset_cycles = 1;
    if (!$value$plusargs("cycles=%d", run_cycles))
      run_cycles = 400;

    // Hold reset for the given number of rising edges
    repeat (reset_cycles)
      @(posedge clk);
    #2;
    rst_n = 1'b1;
    @(posedge clk);
    released = 1'b1;

    // Drive random levels between the edges
    repeat (run_cycles) begin
      #2;
      comp1    = $random(seed) & 1;
      comp2    = $random(seed) & 1;
      #5;
      dwa_en   = $random(seed) & 1;
      dwa_mode = $random(seed) & 1;
      @(posedge clk);
    end

    $display("reset test: %0d unknown output bits over %0d scans", $countones(unknown), edges);
    $finish(0);
  end

endmodule
