// Stage-1 band-pass DWA
`timescale 1ns/1ps

module mikshape_dwa (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [4:0] cycle,
  input  logic [4:0] cycle_next,
  input  logic       compare1,
  input  logic       dwa_en,
  input  logic       dwa_mode,
  input  logic       comp1,
  output logic [6:0] up1,
  output logic [6:0] dn1,
  output logic [2:0] d1_hold
);

  logic [2:0] stored_p [0:2];
  logic [1:0] slot;
  logic [1:0] count;
  logic       shaping;
  logic       even;
  logic       backward;

  logic [2:0] start_p;
  logic [2:0] start_n;
  logic [2:0] pointer_p;
  logic [2:0] pointer_n;
  logic [2:0] d1;

  logic [2:0] width;
  logic [2:0] next_p;
  logic [2:0] next_n;
  logic [6:0] select_p;
  logic [6:0] select_n;
  logic [6:0] raised_p;
  logic [6:0] raised_n;

  // Select units from a pointer, wrapping at 7
  function automatic logic [6:0] ring_units(input logic [2:0] start, input logic [2:0] count);
    logic [6:0] block;
    block = (7'd1 << count) - 7'd1;
    return (block << start) | (block >> (3'd7 - start));
  endfunction

  function automatic logic [2:0] ring_add(input logic [2:0] start, input logic [2:0] count);
    logic [3:0] sum;
    sum = {1'b0, start} + {1'b0, count};
    return sum >= 4'd7 ? 3'(sum - 4'd7) : 3'(sum);
  endfunction

  function automatic logic [2:0] ring_sub(input logic [2:0] start, input logic [2:0] count);
    return start >= count ? start - count : 3'(4'd7 + start - count);
  endfunction

  // Map negative-half units onto p units
  function automatic logic [6:0] mirror(input logic [6:0] units);
    for (int i = 0; i < 7; i++)
      mirror[i] = units[6 - i];
  endfunction

  // Pick the pair left three conversions ago, or two in even mode
  // Only the positive pointer is kept, and the negative one starts at -p modulo 7.
  // A decision that reaches the two pointers' registers differently, near the
  // falling edge, can then spoil only its own conversion and never a stored pair.
  always_comb begin
    case ({even, slot})
      3'b001, 3'b100: start_p = stored_p[1];
      3'b010, 3'b101: start_p = stored_p[2];
      default:        start_p = stored_p[0];
    endcase
    start_n = start_p == 3'd0 ? 3'd0 : 3'(4'd7 - start_p);
  end

  // Set the step width (4, 2, 1 in cycles 6, 7, 8)
  always_comb begin
    case (cycle)
      5'd6:    width = 3'd4;
      5'd7:    width = 3'd2;
      default: width = 3'd1;
    endcase
  end

  // Prepare both outcomes of the next decision
  // Everything here settles from registers during the high phase, so the
  // comparator output, which comes late in that phase, only steers the muxes
  // in front of the falling-edge registers.
  always_comb begin
    if (backward) begin
      next_p   = ring_sub(pointer_p, width);
      next_n   = ring_sub(pointer_n, width);
      select_p = ring_units(next_p, width);
      select_n = mirror(ring_units(next_n, width));
    end else begin
      next_p   = ring_add(pointer_p, width);
      next_n   = ring_add(pointer_n, width);
      select_p = ring_units(pointer_p, width);
      select_n = mirror(ring_units(pointer_n, width));
    end
    raised_p = up1 | select_p;
    raised_n = dn1 | select_n;
  end

  // Write the pointer back after each conversion
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      for (int i = 0; i < 3; i++)
        stored_p[i] <= 3'd0;
      slot     <= 2'd0;
      count    <= 2'd0;
      shaping  <= 1'b0;
      even     <= 1'b0;
      backward <= 1'b0;
      d1_hold  <= 3'd0;
    end else begin
      // Sample the mode at the sampling edge
      // Even mode steps forward in conversions 0 and 1 of every four counted
      // from reset and backward in 2 and 3, whatever the earlier modes were.
      if (cycle_next == 5'd5) begin
        shaping  <= dwa_en;
        even     <= dwa_mode;
        backward <= dwa_en && dwa_mode && count[1];
        count    <= count + 2'd1;
      end
      if (cycle_next == 5'd9) begin
        for (int i = 0; i < 3; i++) begin
          if (slot == 2'(i))
            stored_p[i] <= pointer_p;
        end
        slot    <= slot == 2'd2 ? 2'd0 : slot + 2'd1;
        d1_hold <= d1;
      end
    end
  end

  // Decide and switch units
  always_ff @(negedge clk) begin
    if (!run) begin
      pointer_p <= 3'd0;
      pointer_n <= 3'd0;
      up1       <= 7'd0;
      dn1       <= 7'd0;
      d1        <= 3'd0;
    end else if (cycle == 5'd5) begin
      pointer_p <= shaping ? start_p : 3'd0;
      pointer_n <= shaping ? start_n : 3'd0;
    end else if (compare1 && cycle >= 5'd6 && cycle <= 5'd8) begin
      d1[3'(5'd8 - cycle)] <= !comp1;
      if (!comp1) begin
        up1       <= raised_p;
        pointer_p <= next_p;
      end else begin
        dn1       <= raised_n;
        pointer_n <= next_n;
      end
    end else if (cycle == 5'd19) begin
      up1 <= 7'd0;
      dn1 <= 7'd0;
    end
  end

endmodule
