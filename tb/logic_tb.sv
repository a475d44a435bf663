// Logic bench harness
`timescale 1ns/1ps

module logic_tb;

  `include "ctrl_dut.svh"

  string stimulus_path;
  string log_path;
  int    stimulus;
  int    log;
  int    cycles = 0;
  int    fields;

  logic       next_rst_n, next_dwa_en, next_dwa_mode, next_comp1, next_comp2, glitch;
  logic [2:0] d1_hold;
  logic [9:0] dout_seen;
  logic       dvalid_seen;

  task automatic read_line();
    fields = $fscanf(stimulus, "%b %b %b %b %b %b\n",
                     next_rst_n, next_dwa_en, next_dwa_mode, next_comp1, next_comp2, glitch);
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("log=%s", log_path)) begin
      $display("logic_tb: +stimulus= and +log= are required");
      $fatal(1);
    end
    stimulus = $fopen(stimulus_path, "r");
    log = $fopen(log_path, "w");
    if (stimulus == 0 || log == 0) begin
      $display("logic_tb: cannot open %s or %s", stimulus_path, log_path);
      $fatal(1);
    end

    // Apply one stimulus line a cycle
    // Line k sets the levels that rising edge k samples and the comparator
    // outputs that falling edge k takes. A glitch pulses rst_n across the
    // falling edge only, which no register may act on.
    read_line();
    while (fields == 6) begin
      rst_n    = next_rst_n;
      dwa_en   = next_dwa_en;
      dwa_mode = next_dwa_mode;
      @(posedge clk);

      #1;
      d1_hold     = dut.stage1.d1_hold;
      dout_seen   = dout;
      dvalid_seen = dvalid;

      #1;
      comp1 = next_comp1;
      comp2 = next_comp2;

      #2;
      if (glitch === 1'b1)
        rst_n = 1'b0;
      @(negedge clk);

      #1;
      rst_n = next_rst_n;
      $fdisplay(log, "%0d %b %b %b %b %b %b %b %b", cycles, up1, dn1,
                dut.stage1.pointer_p, dut.stage1.pointer_n, d1_hold, dut.stage2.d2, dout_seen, dvalid_seen);
      cycles++;

      #1;
      read_line();
    end

    $fdisplay(log, "end %0d", cycles);
    $fclose(log);
    $fclose(stimulus);
    $display("logic_tb: %0d cycles", cycles);
    $finish(0);
  end

endmodule
