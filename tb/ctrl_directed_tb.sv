// Control logic directed test
`timescale 1ns/1ps

module ctrl_directed_tb;

  localparam int  MAX_CYCLES   = 20000;
  localparam int  MAX_PRINTS   = 40;
  localparam int  RECORDS      = 4096;
  // The phase of 33.4 degrees puts the eight tone samples on D1 = 5, 4, 1, 7, 2, 3, 6, 0.
  localparam real AMPLITUDE    = 0.891251;
  localparam real TONE_PHASE   = 33.4;
  localparam real PI           = 3.14159265358979;

  localparam int SOURCE_TABLE  = 0;
  localparam int SOURCE_DC     = 1;
  localparam int SOURCE_TONE   = 2;
  localparam int SOURCE_RANDOM = 3;

  `include "ctrl_dut.svh"

  initial dwa_en = 1'b1;

  // Count checks
  int passed = 0;
  int failed = 0;

  function automatic void check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= MAX_PRINTS)
        $display("  FAIL at %0t ns: %s", $time, what);
    end
  endfunction

  function automatic void check_value(input int actual, input int expected, input string what);
    check(actual == expected, $sformatf("%s is %0d, expected %0d", what, actual, expected));
  endfunction

  function automatic int ones(input logic [6:0] units);
    int count = 0;
    for (int i = 0; i < 7; i++)
      count += units[i] === 1'b1;
    return count;
  endfunction

  // Model an ideal converter around the logic
  int          source       = SOURCE_TABLE;
  int          source_index = 0;
  real         dc_level     = 0.0;
  int unsigned seed         = 32'd1;
  real         table_input [0:2] = '{0.3, 0.6, -0.3};
  real         held1        = 0.0;
  real         held2        = 0.0;

  function automatic real next_input();
    real value;
    case (source)
      SOURCE_TABLE:  value = table_input[source_index % 3];
      SOURCE_DC:     value = dc_level;
      SOURCE_TONE:   value = AMPLITUDE * $sin(2.0 * PI * 3.0 * source_index / 8.0 + TONE_PHASE * PI / 180.0);
      default: begin
        seed  = seed * 32'd1664525 + 32'd1013904223;
        value = 1.9 * (seed >> 8) / 16777216.0 - 0.95;
      end
    endcase
    source_index++;
    return value;
  endfunction

  function automatic real stage1_level();
    return 0.125 * (ones(up1) - ones(dn1));
  endfunction

  function automatic real stage2_level();
    real level = 0.0;
    for (int j = 0; j < 7; j++) begin
      if (up2[j] === 1'b1)
        level += 64 >> j;
      if (dn2[j] === 1'b1)
        level -= 64 >> j;
    end
    return level / 128.0;
  endfunction

  function automatic int clamp_code(input int code);
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  function automatic int ideal_code(input real vin);
    return clamp_code($floor(512.0 * (vin + 1.0)));
  endfunction

  // Sample on the top-plate switch edges, as the arrays do
  always @(negedge top1)
    if (rst_n === 1'b1)
      held1 = next_input();

  always @(negedge top2)
    if (rst_n === 1'b1)
      held2 = 4.0 * (held1 - stage1_level());

  // Decide one nanosecond after each comparator clock edge
  always @(posedge clk_comp1) begin
    #1;
    comp1 = held1 < stage1_level();
  end

  always @(posedge clk_comp2) begin
    #1;
    comp2 = held2 < stage2_level();
  end

  // Keep the reference state
  int  cycle        = -1;
  int  frame        = 0;
  int  reset_edges  = 0;
  bit  armed        = 1'b0;
  bit  sampled_dwa  = 1'b0;

  int  conv         = -1;
  bit  s1_live      = 1'b0;
  bit  s1_done      = 1'b0;
  bit  s1_shaping   = 1'b0;
  int  pointer_p    = 0;
  int  pointer_n    = 0;
  int  d1           = 0;
  logic [6:0] want_up1 = '0;
  logic [6:0] want_dn1 = '0;
  logic [6:0] before_up1;
  logic [6:0] before_dn1;

  bit  s2_live      = 1'b0;
  int  s2_conv      = 0;
  int  s2_code      = 0;
  int  s2_steps     = 0;
  logic [6:0] want_up2 = '0;
  logic [6:0] want_dn2 = '0;

  int  pulses1      = 0;
  int  pulses2      = 0;
  time rise1        = 0;
  time rise2        = 0;
  time first_sample = 0;
  time last_dvalid  = 0;
  int  dvalids      = 0;

  int  start_p    [0:RECORDS-1];
  int  start_n    [0:RECORDS-1];
  int  end_p      [0:RECORDS-1];
  int  end_n      [0:RECORDS-1];
  int  dut_start_p[0:RECORDS-1];
  int  dut_start_n[0:RECORDS-1];
  int  dut_end_p  [0:RECORDS-1];
  int  dut_end_n  [0:RECORDS-1];
  real vin_of     [0:RECORDS-1];
  int  d1_of      [0:RECORDS-1];
  int  d2_of      [0:RECORDS-1];
  int  dout_of    [0:RECORDS-1];
  logic [6:0] step_up [0:3*RECORDS-1];
  logic [6:0] step_dn [0:3*RECORDS-1];

  function automatic void clear_reference();
    conv     = -1;
    s1_live  = 1'b0;
    s1_done  = 1'b0;
    s2_live  = 1'b0;
    want_up1 = '0;
    want_dn1 = '0;
    want_up2 = '0;
    want_dn2 = '0;
    pulses1  = 0;
    pulses2  = 0;
    dvalids  = 0;
  endfunction

  // Start a stage-1 conversion at its sampling edge
  function automatic void start_conversion();
    conv++;
    check(conv < RECORDS, "record space");
    s1_live    = 1'b1;
    s1_done    = 1'b0;
    s1_shaping = sampled_dwa;
    d1         = 0;
    if (s1_shaping && conv >= 3) begin
      pointer_p = end_p[conv - 3];
      pointer_n = end_n[conv - 3];
    end else begin
      pointer_p = 0;
      pointer_n = 0;
    end
    start_p[conv] = pointer_p;
    start_n[conv] = pointer_n;
    vin_of[conv]  = held1;
    if (conv == 0)
      first_sample = $time - 1;
  endfunction

  // Apply one stage-1 decision to the reference pointers
  function automatic void stage1_step(input logic c);
    int         width = 4 >> (cycle - 6);
    logic [6:0] fresh = '0;
    for (int t = 0; t < width; t++) begin
      if (!c)
        fresh[(pointer_p + t) % 7] = 1'b1;
      else
        fresh[6 - (pointer_n + t) % 7] = 1'b1;
    end
    if (!c) begin
      want_up1  |= fresh;
      pointer_p  = (pointer_p + width) % 7;
      d1        += width;
    end else begin
      want_dn1  |= fresh;
      pointer_n  = (pointer_n + width) % 7;
    end
    if (cycle == 8) begin
      s1_live     = 1'b0;
      s1_done     = 1'b1;
      end_p[conv] = pointer_p;
      end_n[conv] = pointer_n;
      d1_of[conv] = d1;
    end
  endfunction

  // Apply one stage-2 decision
  function automatic void stage2_step(input logic c);
    s2_code = 2 * s2_code + !c;
    s2_steps++;
    if (cycle <= 6) begin
      want_up2[cycle] = !c;
      want_dn2[cycle] = c;
    end
  endfunction

  function automatic void check_no_unknowns();
    check(^{top1, trk1, up1, dn1, clk_comp1, amp, top2, trk2, up2, dn2, clk_comp2, dout, dvalid} !== 1'bx,
          "no X or Z on any output");
  endfunction

  function automatic void check_pointer_memory();
    check((dut.stage1.pointer_p + dut.stage1.pointer_n) % 7 == 0,
          $sformatf("working pair (%0d, %0d) sums to 0 mod 7",
                    dut.stage1.pointer_p, dut.stage1.pointer_n));
  endfunction

  // Check the outputs after each rising edge
  function automatic void rising_checks();
    if (cycle < 0) begin
      if (armed)
        check({top1, top2, dvalid, dout} == '0, "registers cleared during reset");
      return;
    end

    if (cycle == 5)
      start_conversion();

    if (cycle == 9 && s1_done) begin
      check_value(pulses1, 3, "stage-1 comparator pulses");
      dut_end_p[conv] = dut.stage1.stored_p[conv % 3];
      dut_end_n[conv] = dut.stage1.pointer_n;
      check_value(dut_end_p[conv], end_p[conv], "written-back d_p");
      check_value(dut_end_n[conv], end_n[conv], "written-back d_n");
    end
    if (cycle == 9)
      pulses1 = 0;

    if (cycle == 19 && s1_done) begin
      s2_live  = 1'b1;
      s2_conv  = conv;
      s2_code  = 0;
      s2_steps = 0;
    end

    if (cycle == 8) begin
      check_value(pulses2, s2_live ? 8 : 0, "stage-2 comparator pulses");
      pulses2 = 0;
      check(dvalid === s2_live, "dvalid in cycle 8 exactly when a stage-2 sample exists");
      if (s2_live && dvalid === 1'b1) begin
        d2_of[s2_conv]   = s2_code;
        dout_of[s2_conv] = dout;
        check_value(s2_steps, 8, "stage-2 decisions");
        check_value(dout, ideal_code(vin_of[s2_conv]), "dout against the ideal code");
        check_value(dout, clamp_code(128 * d1_of[s2_conv] + s2_code - 64), "dout from its own D1 and D2");
        if (dvalids == 0)
          check_value(($time - 1 - first_sample) / 10, 23, "cycles from the first sampling edge to dvalid");
        else
          check_value(($time - last_dvalid) / 10, 20, "cycles between dvalid pulses");
        last_dvalid = $time;
        dvalids++;
      end
      s2_live  = 1'b0;
      want_up2 = '0;
      want_dn2 = '0;
    end else begin
      check(dvalid === 1'b0, "dvalid low outside cycle 8");
    end

    check(top1 === (cycle < 5), "top1 from rising edge 0 to rising edge 5");
    check(trk1 === (cycle <= 5), "trk1 from rising edge 0 to falling edge 5");
    check(top2 === (cycle >= 8 && cycle < 19), "top2 from rising edge 8 to rising edge 19");
    check(amp === (cycle >= 9), "amp from rising edge 9 to falling edge 19");
    check(trk2 === (cycle >= 9), "trk2 from rising edge 9 to falling edge 19");
    check(up1 === want_up1 && dn1 === want_dn1, "stage-1 units hold between falling edges");
    check(up2 === want_up2 && dn2 === want_dn2, "stage-2 groups, cleared at rising edge 8");
    check_no_unknowns();
    if (cycle >= 9 || cycle <= 5)
      check_pointer_memory();
  endfunction

  // Check the outputs after each falling edge
  function automatic void falling_checks();
    if (cycle < 0) begin
      if (reset_edges > 0)
        armed = 1'b1;
      if (armed)
        check({top1, trk1, up1, dn1, clk_comp1, amp, top2, trk2, up2, dn2, clk_comp2, dout, dvalid} == '0,
              "every output low during reset");
      return;
    end

    if (cycle == 5) begin
      dut_start_p[conv] = dut.stage1.pointer_p;
      dut_start_n[conv] = dut.stage1.pointer_n;
    end

    if (cycle >= 6 && cycle <= 8 && (s1_live || s1_done)) begin
      logic [6:0] fresh;
      fresh = (up1 | dn1) & ~(before_up1 | before_dn1);
      check((before_up1 & ~up1) == '0 && (before_dn1 & ~dn1) == '0, "stage-1 units stay switched");
      check((up1 & dn1) == '0, "no unit both up and down");
      check_value(ones(fresh), 4 >> (cycle - 6), "units switched in this step");
      if (cycle == 8)
        check((up1 | dn1) == 7'h7f, "every unit of each half used exactly once");
      step_up[3 * conv + cycle - 6] = up1;
      step_dn[3 * conv + cycle - 6] = dn1;
    end

    check(top1 === (cycle < 5), "top1 at the falling edge");
    check(trk1 === (cycle < 5), "trk1 falls at falling edge 5");
    check(top2 === (cycle >= 8 && cycle < 19), "top2 at the falling edge");
    check(amp === (cycle >= 9 && cycle < 19), "amp falls at falling edge 19");
    check(trk2 === (cycle >= 9 && cycle < 19), "trk2 falls at falling edge 19");
    check(up1 === want_up1 && dn1 === want_dn1,
          $sformatf("stage-1 units up %b down %b, expected %b %b", up1, dn1, want_up1, want_dn1));
    check(up2 === want_up2 && dn2 === want_dn2,
          $sformatf("stage-2 groups up %b down %b, expected %b %b", up2, dn2, want_up2, want_dn2));
    check_no_unknowns();
  endfunction

  // Track the cycle on every rising edge
  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      reset_edges++;
      cycle = -1;
      clear_reference();
    end else begin
      reset_edges = 0;
      if (cycle < 0) begin
        cycle = 0;
        frame = 0;
      end else if (cycle == 19) begin
        cycle = 0;
        frame++;
      end else begin
        cycle++;
      end
    end
    sampled_dwa = dwa_en;
    #1;
    rising_checks();
  end

  // Follow the decisions on every falling edge
  always @(negedge clk) begin
    logic c1, c2;
    c1         = comp1;
    c2         = comp2;
    before_up1 = up1;
    before_dn1 = dn1;
    if (cycle >= 0) begin
      if (s1_live && cycle >= 6 && cycle <= 8)
        stage1_step(c1);
      if (s2_live && cycle <= 7)
        stage2_step(c2);
      if (cycle == 19) begin
        want_up1 = '0;
        want_dn1 = '0;
      end
    end
    #1;
    falling_checks();
  end

  // Count comparator clock pulses and check their edges
  // The enables are falling-edge registers, so a pulse is allowed in the one
  // cycle whose rising edge samples reset, before they clear.
  always @(posedge clk_comp1) begin
    check($time % 10 == 5, "clk_comp1 rises with clk");
    rise1 = $time;
    #1;
    if (cycle < 0)
      check(reset_edges == 1, "clk_comp1 pulses during reset only in the cycle that samples it");
    else begin
      check(cycle >= 6 && cycle <= 8, $sformatf("clk_comp1 pulse in cycle %0d", cycle));
      pulses1++;
    end
  end

  always @(negedge clk_comp1)
    check($time % 10 == 0 && $time - rise1 == 5, "clk_comp1 falls with clk after a whole high phase");

  always @(posedge clk_comp2) begin
    check($time % 10 == 5, "clk_comp2 rises with clk");
    rise2 = $time;
    #1;
    if (cycle < 0)
      check(reset_edges == 1, "clk_comp2 pulses during reset only in the cycle that samples it");
    else begin
      check(cycle <= 7, $sformatf("clk_comp2 pulse in cycle %0d", cycle));
      pulses2++;
    end
  end

  always @(negedge clk_comp2)
    check($time % 10 == 0 && $time - rise2 == 5, "clk_comp2 falls with clk after a whole high phase");

  // Wait by edge counts
  task automatic at_cycle(input int target);
    int edges = 0;
    do begin
      @(posedge clk);
      #2;
      edges++;
    end while (cycle != target && edges < 40);
    check(cycle == target, "cycle reached");
  endtask

  task automatic conversions(input int count);
    repeat (count)
      at_cycle(5);
  endtask

  task automatic flush();
    repeat (24)
      @(posedge clk);
    #2;
  endtask

  task automatic release_reset();
    at_cycle(-1);
    rst_n = 1'b1;
  endtask

  task automatic report(input string name, input int failed_before);
    $display("%-44s %0d failed", name, failed - failed_before);
  endtask

  // List the selections of Table 4.1 (Band Pass Noise-Shaping Dynamic Element Matching for VCM based SAR-Assisted Pipeline ADCs, section 4.1)
  // after each step of conversions 1 to 6
  logic [6:0] table_up [0:17] = '{
    7'b0001111, 7'b0001111, 7'b0011111,
    7'b0001111, 7'b0111111, 7'b0111111,
    7'b0000000, 7'b0000011, 7'b0000011,
    7'b1100011, 7'b1100011, 7'b1100111,
    7'b1000111, 7'b1011111, 7'b1011111,
    7'b0000000, 7'b0001100, 7'b0001100
  };
  logic [6:0] table_dn [0:17] = '{
    7'b0000000, 7'b1100000, 7'b1100000,
    7'b0000000, 7'b0000000, 7'b1000000,
    7'b1111000, 7'b1111000, 7'b1111100,
    7'b0000000, 7'b0011000, 7'b0011000,
    7'b0000000, 7'b0000000, 7'b0100000,
    7'b1100011, 7'b1100011, 7'b1110011
  };
  int tone_d1 [0:7] = '{5, 4, 1, 7, 2, 3, 6, 0};

  // Stop at the cycle limit
  initial begin
    repeat (MAX_CYCLES)
      @(posedge clk);
    check(1'b0, "cycle limit reached");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  initial begin
    int earlier;
    int first;

    $display("mikshape_ctrl directed test");
    repeat (3)
      @(posedge clk);
    #2;

    // Replay the dissertation's Table 4.1 from reset, twice over
    earlier = failed;
    source = SOURCE_TABLE;
    source_index = 0;
    dwa_en = 1'b1;
    release_reset();
    conversions(6);
    flush();
    for (int i = 0; i < 18; i++)
      check(step_up[i] === table_up[i] && step_dn[i] === table_dn[i],
            $sformatf("Table 4.1 conversion %0d step %0d: up %b down %b", i / 3 + 1, i % 3 + 1,
                      step_up[i], step_dn[i]));
    check(end_p[0] == 5 && end_n[0] == 2, "reference pair (5, 2) after the first conversion");
    check(dut_end_p[0] == 5 && dut_end_n[0] == 2, "stored pair (5, 2) after the first conversion");
    check_value(dout_of[0], 665, "dout at +0.3 V");
    check_value(dout_of[1], 819, "dout at +0.6 V");
    check_value(dout_of[2], 358, "dout at -0.3 V");
    report("DR-1 Table 4.1 replay", earlier);

    // Hold DC inputs, repeated codes included
    earlier = failed;
    first = conv + 1;
    source = SOURCE_DC;
    dc_level = 0.6;
    conversions(5);
    dc_level = -0.3;
    conversions(5);
    dc_level = 1.05;
    conversions(2);
    dc_level = -1.05;
    conversions(2);
    flush();
    for (int i = first; i < first + 14; i++)
      check_value(dout_of[i], i < first + 5 ? 819 : i < first + 10 ? 358 : i < first + 12 ? 1023 : 0,
                  $sformatf("DC dout of conversion %0d", i));
    report("DR-5 DC inputs, dvalid every 20 cycles", earlier);

    // Convert the -1 dBFS tone at 3fs/8
    earlier = failed;
    first = conv + 1;
    source = SOURCE_TONE;
    source_index = 0;
    conversions(16);
    flush();
    for (int i = 0; i < 16; i++) begin
      check_value(d1_of[first + i], tone_d1[i % 8], $sformatf("tone sample %0d D1", i));
      check_value((dout_of[first + i] + 64) / 128 - (d2_of[first + i] >= 128), tone_d1[i % 8],
                  $sformatf("tone sample %0d D1 inside dout", i));
    end
    report("DR-2 tone D1 sequence 5 4 1 7 2 3 6 0", earlier);

    // Turn DWA off
    earlier = failed;
    at_cycle(0);
    dwa_en = 1'b0;
    first = conv + 1;
    source_index = 0;
    conversions(10);
    flush();
    for (int i = first; i < first + 10; i++) begin
      check(start_p[i] == 0 && start_n[i] == 0, "reference start pair (0, 0)");
      check(dut_start_p[i] == 0 && dut_start_n[i] == 0, $sformatf("conversion %0d starts at (0, 0)", i));
      check(step_up[3 * i] == 7'b0001111 || step_dn[3 * i] == 7'b1111000, "first step from unit 0 or unit 6");
    end
    report("DR-6 DWA off", earlier);

    // Change dwa_en and rst_n at every cycle position
    earlier = failed;
    source = SOURCE_RANDOM;
    dwa_en = 1'b1;
    for (int position = 0; position < 20; position++) begin
      at_cycle(position);
      dwa_en = !dwa_en;
      conversions(2);

      at_cycle(position);
      rst_n = 1'b0;
      @(posedge clk);
      #2;
      rst_n = 1'b1;
      conversions(3);

      // Pulse rst_n across a falling edge only, which the logic must ignore
      at_cycle(position);
      #2;
      rst_n = 1'b0;
      #2;
      rst_n = 1'b1;
      conversions(1);
    end
    flush();
    report("DR-10 dwa_en and rst_n at 20 positions", earlier);

    // Check the band-pass order
    earlier = failed;
    dwa_en = 1'b1;
    at_cycle(0);
    first = conv + 1;
    conversions(30);
    flush();
    for (int i = first + 3; i < first + 30; i++) begin
      check(dut_start_p[i] == dut_end_p[i - 3] && dut_start_n[i] == dut_end_n[i - 3],
            $sformatf("conversion %0d starts from the pair of conversion %0d", i, i - 3));
      check(start_p[i] == end_p[i - 3] && start_n[i] == end_n[i - 3], "reference order");
    end
    report("DR-7 band-pass order", earlier);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
