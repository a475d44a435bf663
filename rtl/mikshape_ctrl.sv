// Mikshape control
`timescale 1ns/1ps

module mikshape_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dwa_en,
  input  logic       dwa_mode,
  input  logic       comp1,
  input  logic       comp2,
  output logic       top1,
  output logic       trk1,
  output logic [6:0] up1,
  output logic [6:0] dn1,
  output logic       clk_comp1,
  output logic       amp,
  output logic       top2,
  output logic       trk2,
  output logic [6:0] up2,
  output logic [6:0] dn2,
  output logic       clk_comp2,
  output logic [9:0] dout,
  output logic       dvalid
);

  logic       run;
  logic [4:0] cycle;
  logic [4:0] cycle_next;
  logic       compare1;
  logic       compare2;
  logic [2:0] d1_hold;
  logic [7:0] d2;

  mikshape_sequencer sequencer (
    .clk, .rst_n, .run, .cycle, .cycle_next, .compare1, .compare2,
    .top1, .trk1, .clk_comp1, .amp, .top2, .trk2, .clk_comp2
  );

  mikshape_dwa stage1 (
    .clk, .rst_n, .run, .cycle, .cycle_next, .compare1, .dwa_en, .dwa_mode, .comp1,
    .up1, .dn1, .d1_hold
  );

  mikshape_sar2 stage2 (
    .clk, .rst_n, .run, .cycle, .cycle_next, .compare2, .comp2,
    .up2, .dn2, .d2
  );

  mikshape_code code (
    .clk, .rst_n, .cycle_next, .d1_hold, .d2, .dout, .dvalid
  );

endmodule
