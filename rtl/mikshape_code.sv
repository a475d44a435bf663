// Output code
`timescale 1ns/1ps

module mikshape_code (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] cycle_next,
  input  logic [2:0] d1_hold,
  input  logic [7:0] d2,
  output logic [9:0] dout,
  output logic       dvalid
);

  logic        loaded;
  logic [10:0] sum;

  // Add the overlapping stage words
  assign sum = {d1_hold, 7'd0} + {3'd0, d2};

  // Write the code once a conversion
  // The stage-2 pass of the first frame after reset has no sample behind it,
  // so dvalid waits for the first stage-2 sampling edge.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      loaded <= 1'b0;
      dout   <= 10'd0;
      dvalid <= 1'b0;
    end else begin
      if (cycle_next == 5'd19)
        loaded <= 1'b1;
      dvalid <= loaded && cycle_next == 5'd8;
      if (loaded && cycle_next == 5'd8) begin
        if (sum < 11'd64)
          dout <= 10'd0;
        else if (sum > 11'd1087)
          dout <= 10'd1023;
        else
          dout <= 10'(sum - 11'd64);
      end
    end
  end

endmodule
