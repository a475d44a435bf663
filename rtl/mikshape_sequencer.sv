// Conversion sequencer
`timescale 1ns/1ps

module mikshape_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  output logic       run,
  output logic [4:0] cycle,
  output logic [4:0] cycle_next,
  output logic       compare1,
  output logic       compare2,
  output logic       top1,
  output logic       trk1,
  output logic       clk_comp1,
  output logic       amp,
  output logic       top2,
  output logic       trk2,
  output logic       clk_comp2
);

  logic track1_tail;
  logic amplify_head;
  logic amplify_tail;

  // Count cycles
  always_comb begin
    if (!run || cycle == 5'd19)
      cycle_next = 5'd0;
    else
      cycle_next = cycle + 5'd1;
  end

  // Drive the rising-edge phases
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      run          <= 1'b0;
      cycle        <= 5'd0;
      top1         <= 1'b0;
      top2         <= 1'b0;
      amplify_head <= 1'b0;
    end else begin
      run          <= 1'b1;
      cycle        <= cycle_next;
      top1         <= cycle_next < 5'd5;
      top2         <= cycle_next >= 5'd8 && cycle_next < 5'd19;
      amplify_head <= cycle_next >= 5'd9 && cycle_next < 5'd19;
    end
  end

  // Drive the falling-edge phases
  // Every falling-edge register in the design is cleared by the registered
  // run flag, not by rst_n. A reset that only a falling edge sees would
  // otherwise clear the pointers without the pointer memory.
  always_ff @(negedge clk) begin
    if (!run) begin
      compare1     <= 1'b0;
      compare2     <= 1'b0;
      track1_tail  <= 1'b0;
      amplify_tail <= 1'b0;
    end else begin
      compare1     <= cycle == 5'd5 || (compare1 && (cycle == 5'd6 || cycle == 5'd7));
      compare2     <= cycle == 5'd19 || (compare2 && cycle < 5'd7);
      track1_tail  <= cycle == 5'd4;
      amplify_tail <= cycle == 5'd18;
    end
  end

  // Join the two edges
  assign trk1 = top1 | track1_tail;
  assign amp  = amplify_head | amplify_tail;
  assign trk2 = amplify_head | amplify_tail;

  // Gate the comparator clocks
  // The enables change only on the falling edge, while clk is low, so the
  // AND cannot cut a pulse short.
  assign clk_comp1 = clk & compare1;
  assign clk_comp2 = clk & compare2;

endmodule
