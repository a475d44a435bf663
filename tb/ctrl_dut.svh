// Control logic under test

logic       clk      = 1'b0;
logic       rst_n    = 1'b0;
logic       dwa_en   = 1'b0;
logic       dwa_mode = 1'b0;
logic       comp1    = 1'b0;
logic       comp2    = 1'b0;
logic       top1, trk1, clk_comp1, amp, top2, trk2, clk_comp2, dvalid;
logic [6:0] up1, dn1, up2, dn2;
logic [9:0] dout;

mikshape_ctrl dut (.*);

always #5 clk = ~clk;
