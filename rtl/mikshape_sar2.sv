// Stage-2 SAR register
`timescale 1ns/1ps

module mikshape_sar2 (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [4:0] cycle,
  input  logic [4:0] cycle_next,
  input  logic       compare2,
  input  logic       comp2,
  output logic [6:0] up2,
  output logic [6:0] dn2,
  output logic [7:0] d2
);

  logic [6:0] raise;
  logic [6:0] lower;
  logic       connect;

  // Release the array at rising edge 8
  always_ff @(posedge clk) begin
    if (!rst_n)
      connect <= 1'b0;
    else
      connect <= cycle_next < 5'd8;
  end

  // Take decisions 1 to 8 in cycles 0 to 7
  always_ff @(negedge clk) begin
    if (!run) begin
      raise <= 7'd0;
      lower <= 7'd0;
      d2    <= 8'd0;
    end else if (compare2 && cycle <= 5'd7) begin
      d2[3'(5'd7 - cycle)] <= !comp2;
      if (cycle <= 5'd6) begin
        raise[cycle[2:0]] <= !comp2;
        lower[cycle[2:0]] <= comp2;
      end
    end else if (cycle == 5'd8) begin
      raise <= 7'd0;
      lower <= 7'd0;
    end
  end

  assign up2 = raise & {7{connect}};
  assign dn2 = lower & {7{connect}};

endmodule
