Design review
=============

Every case found against the plan and the design stands in the table below with its
severity, the fix now in the design and the test or run that covers it. DR-1 to DR-14
come from a reading of the plan against the specification before any circuit existed,
with concrete cases worked through it by hand. R2-1 and R2-2 come from a second reading of
the plan, R3-1 to R3-7 from the first whole converter, R4-1 to R4-10 from the even DWA mode
and the per-group interface bounds, R5-1 to R5-11 from the release and R6-1 to R6-5 from
the plan's next steps (package, drawn blocks, the amplifier's reset). Unless a row names a
run, the figures in its failing case are hand calculations on the plan, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Bit polarity after bottom-plate sampling: at +0.6 V the literal rule drives the DAC
       away from the input (1023 against 819)
     - blocks
     - One convention: c = 1 when top_p > top_n, d_p reacts to c = 0, d_n to c = 1,
       D1 = sum w (1 - c), D2 likewise
     - dc_codes bench at tt (819 and 358 within 3 LSB); the replay of Table 4.1 of
       Band Pass Noise-Shaping Dynamic Element Matching for VCM based SAR-Assisted Pipeline ADCs (section 4.1) in the directed logic test and the model's tests; the logic bench's DC cases (819 and 358)
   * - DR-2
     - D1 overwritten before DOUT uses it (447 against 959 on the tone)
     - blocks
     - D1 copied into a holding register at the start of cycle 9
     - Directed logic test on the tone's D1 sequence; conversions bench
   * - DR-3
     - Stage 2 given 8 decisions in 6 cycles
     - blocks
     - Stage-2 decisions 1 to 8 in cycles 0 to 7, DOUT in cycle 8
     - Directed logic test counts 3 stage-1 and 8 stage-2 comparator clocks a conversion
   * - DR-4
     - No DC operating point with a switched-capacitor CMFB, so .op based gain reads 0 dB
     - blocks four rows
     - amp_dc is a clocked transient; amp_loop ties the summing nodes and the CMFB node
       (brought out as the port CMFB) through 1 TOhm to their settled transient values
     - amp_dc and amp_loop benches; the output common mode is printed by amp_dc
   * - DR-5
     - Unknown outputs after reset, and DVALID lost on repeated codes
     - blocks the logic rows
     - RST_N clears every register; DVALID once a conversion, 23 cycles after the first
       sampling edge
     - Directed logic test (X and Z scan, DC input); the logic bench's DC cases and
       logic_reset_unknowns in the CI run
   * - DR-6
     - DWA_EN = 0 reuses units within a conversion (1011 against 819)
     - blocks DWA-off operation
     - Pointers advance within a conversion, which starts from the reset pair
     - Directed logic test with DWA_EN = 0; the logic bench against the model with DWA off;
       the model's dwa_gain run with DWA off
   * - DR-7
     - bias_startup fails a working bias and passes a dead one
     - blocks, false pass
     - The bench prints max(0, t - 1 us) and nothing unless the final current lies within
       25 % of the designed one
     - bias_startup bench; the planted fault without the start-up device, caught at every
       corner in the CI run
   * - DR-8
     - Comparator kickback on the summing node during amplify
     - blocks
     - Each comparator is clocked only in its own decision cycles
     - amp_settle carries the stage-1 comparator clocked in its cycles; conversions rows
   * - DR-9
     - Settling at ss_cold with the cap-high load
     - blocks amp_settling
     - GBW of at least 75 MHz at ss_cold into 1.1 pF; stage 2 returns to VCM in cycle 8
     - amp_settle at every corner, from the stage-2 reset state
   * - DR-10
     - DWA_EN changed in mid-conversion corrupts a pointer pair
     - blocks
     - DWA_EN sampled at the stage-1 sampling edge; pairs written whole
     - Directed logic test and the logic bench change DWA_EN, DWA_MODE and RST_N at each of
       the 20 cycle positions, against the model's pointer rule
   * - DR-11
     - Decision-error budget understated (54 to 57 mV against 50 mV)
     - costs margin
     - Targets of 4 mV comparator and 1.5 mV amplifier offset sigma; budget 39.5 mV
     - comparator_offset bench; conversions at every corner; the model bench draws the
       comparator and amplifier offsets measured from its mismatched copies
   * - DR-12
     - SNDR margin of 0.7 dB at the worst draw
     - costs margin
     - Budgets stated on the worst draw; targets of 0.35 % residue error and 0.35 mV noise
     - The model bench prints the worst and median SNDR of 200 draws at every corner in the
       CI run
   * - DR-13
     - CI time undercounted
     - costs the 30-minute aim
     - Copies with mismatch in one deck each; model fault aimed at a typical-only row
     - The CI run's wall time and each long bench's time are recorded in the README (52 min 3 s
       in the CI run of 6303c10, above the aim, set by the conversions and dc_codes benches)
   * - DR-14
     - DWA gain with Cf mismatch drawn is about 12 dB
     - costs the stretch rows
     - First-stage unit mismatch includes Cf and the eighth unit
     - dwa_gain at every corner in the CI run, with Cf and the eighth unit drawn
   * - R2-1
     - The co-simulated logic has no delay from comparator to array, and the flow has no
       port delays, so a slow routed logic could leave stage 2 12 mV short of settling while
       every row passes
     - blocks at silicon
     - Interface bounds per group of outputs, enforced by flow/constraint.sdc and applied
       by the co-simulation (R3-7)
     - conversions and dc_codes benches with the bounds in place; flow_setup_slack,
       flow_hold_slack and flow_array_window in the CI run
   * - R2-2
     - The settling row can pass on a schematic array while the extracted array adds 1 fF
       between the summing node and Cf's output plate (gain 3.90, 2.4 % residue error)
     - blocks
     - cdac1_array gets its own configuration of kind analog (DRC, LVS, extraction), and
       amp_settle and conversions simulate its extracted netlist, failing when it is missing
     - signoff run of signoff/cdac1_array.toml (DRC, LVS, the array_steps row and the
       planted layout fault) and of signoff/mikshape.toml, whose amp_settle and conversions
       runs simulate the extraction; with the GDS removed, signoff sim of amp_settle reports
       the row as not measured
   * - R3-1
     - The stage-2 comparator's noise was taken at the latch's balance point with the input
       pair in triode, and input_noise read 1.00 mV at tt
     - a met row reads unmet
     - Integration-phase estimate: drains held near VDD - 0.3 V, white density from .noise,
       integration time from a transient of the real comparator, shortened by the ratio of
       the transient's drain gain to the frozen one, plus the drains' reset noise, referred
       through the stage-2 attenuation and the gain of 4
     - input_noise at every corner at 85 C in the CI run; the stage-1 comparator's figure
       (comp1_noise_mv) enters the decision budget in the README
   * - R3-2
     - comparator_offset averaged the hysteresis away, so a latch with 9.8 mV of hysteresis
       passed
     - a broken comparator passes
     - The bench prints the hysteresis from stepped ramps, free-running and with the clock
       gated as the sequencer gates it
     - comp1_hysteresis (at most 1 mV) at every corner in the CI run; a NAND output latch on
       a scratch copy read 11.4 mV
   * - R3-3
     - bias_startup had no current window and a bias load eight times light
     - a broken bias passes
     - The final current must lie within 25 % of its designed value at the corner, and the
       real residue_amp in reset loads the bias lines
     - bias_startup at every corner and the planted fault tests/faults/bias_no_startup.patch,
       caught at every corner in the CI run
   * - R3-4
     - 73 fF of parasitics on the summing node, and 0.15 fF around Cf spends the settling
       margin
     - costs margin
     - Decision budget redone from measured figures (README). In the drawn array Cf's units
       have the input units' neighbours, CFP stays inside the array, no switching gate line
       couples to a top plate, and TOPP to OUTP is zero in the extraction
     - amp_settling and the conversions rows on the extracted array at every corner in the CI
       run; the decision bench at every corner
   * - R3-5
     - The blocks and wire loads were written out three times
     - loads go stale
     - spice/mikshape_core.sp holds the blocks, their wire loads and the reference
       decoupling; the top level and the amp_settle, noise, aperture and decision benches
       instantiate it, and the array's own wire loads are gone now that it is extracted
     - Every run of those benches in the CI run
   * - R3-6
     - The converter samples 0.59 ns ahead of the top-plate switch's gate at ss_cold, which
       the conversions bench counts as code error and a model taking the same edge would miss
     - blocks model_agreement at ss_cold
     - The aperture bench measures the delay at every corner; larger top-plate switch
       drivers cut it from 0.62 to 0.54 ns at ss_cold (aperture, signoff sim, before the
       amplifier's input isolation). The model carries the aperture delay. The conversions
       bench fits the sampling instant to the values that its own top plates hold and runs
       the model at that instant; its rows keep the switch edge as their reference
     - aperture_delay at every corner and model_agreement at every corner in the CI run
       (0.526 ns fitted and 0 LSB rms at ss_cold, 0.71 LSB rms at tt and ff_hot, CI run of
       6303c10)
   * - R3-7
     - The routed logic leaves the arrays 1.7 ns less to settle than the co-simulation
     - the conversions rows can pass while the chip gives wrong codes
     - One bound for each group of outputs (array controls 2.30 ns after the falling edge
       and 2.45 ns after the rising edge, comparator clocks 1.05 ns, the other phases and
       the code 2.45 ns), enforced by flow/constraint.sdc against the edge that launches
       each port, and applied by the co-simulation as XSPICE buffer delays. The logic
       computes both outcomes of each decision ahead of it
     - flow_setup_slack, flow_hold_slack and flow_array_window, and conversions_typical and
       conversions_corners with the bounds in the co-simulation, in the CI run
   * - R4-1
     - A decision that reaches the positive and negative pointer registers differently near
       the falling edge stores a pair with p + n not 0 modulo 7. In odd mode on the 3fs/8
       tone that reuses a unit in 10 of the next 58 conversions (250 mV DAC error) until
       reset
     - blocks
     - Only the positive pointer is stored; each conversion's negative pointer starts at
       -p modulo 7, so a split decision spoils only its own conversion
     - The logic bench and the directed logic test on the changed memory (same rule as the
       model, working pair checked to sum to 0 after every conversion). The healing follows
       from the one stored pointer and is not shown by a test of its own
   * - R4-2
     - The co-simulated logic reads the decision at the falling edge, 3.95 ns after the
       comparator clock, while the SDC allows the comparator 2.3 ns
     - false pass
     - Row comp1_decision_time (at most 2.3 ns) on the comparator bench's decision time
     - comp1_decision_time at every corner in the CI run
   * - R4-3
     - If the comparator output followed the StrongARM's reset, the falling-edge capture
       would race the reset by tens of ps at the fast corner
     - false pass if it applied
     - None needed. The comparator's NOR latch holds each decision through the reset
     - spice/comparator.sp; the decision bench and conversions rows
   * - R4-4
     - Nothing checks the earliest comparator clock, so a re-route could shrink the array's
       window below the co-simulation's 3.6 ns while every slack stays positive
     - false pass
     - The flow bench measures, at its slow and fast corners, the time from the latest
       array control to the earliest comparator clock, held by the row flow_array_window
       (at least 3.6 ns)
     - flow_array_window in the CI run of 6303c10 (3.647 ns, the slow corner's; 4.507 ns at
       fast in a run of the flow bench on the same RTL)
   * - R4-5
     - Clock-level false paths between the two edges could drop the comparator-to-register
       paths
     - false pass if it applied
     - None needed. Every exception in flow/constraint.sdc runs through the output ports it
       bounds, and the inputs carry input delays
     - flow_setup_slack; the flow bench prints each group's arrival and slack
   * - R4-6
     - The routed arrivals would miss their bounds if they did not carry the 5 % derate
     - blocks if it applied
     - None needed. 6_final.sdc keeps set_timing_derate, and each STA session of the flow
       bench reads it
     - flow_setup_slack and flow_hold_slack
   * - R4-7
     - A bench that compares only pointers would pass a backward step with the wrong unit
       mask, and D1 could be overwritten before DOUT
     - false pass if it applied
     - None needed. The logic bench compares up1 and dn1 after every decision and DOUT after
       every conversion with the model, and D1 has its holding register (DR-2)
     - logic_mismatches in the CI run; make even-tone runs backward steps on transistors
   * - R4-8
     - A reset that clears only the pointer memory and the count leaves X on the outputs
     - blocks if it applied
     - None needed. RST_N clears every register
     - logic_reset_unknowns; RST_N dropped and released at each of the 20 cycle positions in
       the logic bench
   * - R4-9
     - With DWA_EN low, DWA_MODE could still turn the pointers back
     - false pass if it applied
     - None needed. With DWA_EN low the logic and the model step forward
     - logic_mismatches with DWA_EN and DWA_MODE changed at random and at each cycle position
   * - R4-10
     - A bench that changes DWA_EN with the sampling edge leaves the conversion that takes it
       to the simulator's event order
     - cosmetic
     - None needed. The logic bench drives its inputs 1 ns after a clock edge
     - tb/logic_tb.sv
