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
   * - R5-1
     - model_agreement fitted the model's sampling instant and gain to the run that it
       judged, so the aperture bench reached no judged row (a fit of 0.526 ns at ss_cold
       agreed to 0 LSB rms)
     - a binding row cannot fail
     - The conversions bench builds the model's parameters from the settling, noise,
       aperture and unit-capacitor decks of its corner, as the model bench does. The fit
       stays as a cross-check with the row aperture_fit (within 0.1 ns)
     - model_agreement and aperture_fit at every corner; tests/test_agreement.py, where an
       aperture 0.5 ns off gives more than 1 LSB rms on a recorded tt run
   * - R5-2
     - amp_dc read the loop 90 ns into amplify (35.9 to 76.3 dB from 30 to 90 ns at
       ss_cold) and averaged 0.35 V chords, which hid a roll-off at +-0.7 V
     - a met row read 6 dB low
     - amp_dc holds amplify 1.2 us, reads local slopes at -0.7, 0 and +0.7 V, and prints
       no gain unless it moved less than 0.5 dB between 400 ns and 1 us. The true figure
       missed at ff, 1.71 V, 85 C, res low (64.8 dB), and the cascode bias diode was
       widened (68.6 dB)
     - amp_dc_gain at every corner; make crossings; the amplifier tail fault reads 49.1 dB
       in amp_dc on a patched copy
   * - R5-3
     - Ideal supplies and references behind 2 ohm, and ideal bridges on the comparator
       clocks
     - reference bounce and clock drive could not show
     - tb/package.sp (2 nH, 0.2 ohm and 0.5 pF a pin, board drivers of 1 ohm), VDDD and
       VSSD on their own pads, every control through sky130_fd_sc_hd__buf_2 on VDDD, and the
       logic's 4.82 pC a cycle drawn from VDDD
     - conversions and dc_codes at every corner and decision_error with the package;
       reference_span
   * - R5-4
     - 8 mV of margin on the bootstrap's device limit at ff_hot, 2 mV at ff, 1.89 V,
       -40 C
     - breaks the limit at silicon
     - The block holds 50 mV under 1.95 V over inputs of 0.35 to 1.45 V after three
       recorded attempts (design notes), and the row sample_boost_stress is 1.90 V
     - sample_boost_stress at every corner; sample_boost at every crossing; the top level
       prints the worst pair with the package
   * - R5-5
     - Copies made with m share one mismatch draw in bias_gen's mirrors (cdac2_array's
       groups carry mult, which the kit's capacitor model already draws per unit)
     - the mismatch run misstates the bias
     - Multi-finger mirrors, drawn once over their whole area, and the stage-2 units
       written out one by one
     - Exploratory mismatch decks (core current sigma 5.12 to 2.95 %); make
       conversions-mismatch, recorded in doc/corner_runs.rst
   * - R5-6
     - decision ran with 1.5 ns logic timing, and amp_settle stopped at +-0.6 V residues
     - two benches did not run the design's own case
     - decision with the comparator clock 1.05 ns and the array 2.45 ns after their
       edges, and the package; amp_settle adds residues of +-0.7 V
     - decision_error and amp_settling at every corner
   * - R5-7
     - A mistyped corner emptied a bench's earlier run, make tone was silent for 23
       minutes, and the README did not say what to install
     - a user loses a run and cannot start
     - Every bench and corner has its own folder under build/runs, make tone prints the
       simulated time every minute, make help lists the targets, flow/flow.py takes the kit
       from $PDK, and the README lists the tools with their versions and times
     - make amp_dc CORNER=nokit run once after a tt run, which stayed in place (closing
       note of the session)
   * - R5-8
     - Results written twice and drifted, the review table said who did things, and a
       table of the reference document was cited without its title
     - the records cannot be traced
     - doc/datasheet.md alone holds the results, ports and timing tables, this table says
       what each case is, and every citation names the document's title
     - reading
   * - R5-9
     - The top level set CI's length at 29 to 32 minutes a corner
     - every drawn block lengthens it
     - reltol 1e-3 for the top level (codes and held samples compared with 1e-4 at tt),
       three warm-up conversions instead of five, the run stopped after the last code, and
       the logic's charge as a current pulse rather than a clock buffer. The package and
       buffers still make the top level slower than before (wall times in the README)
     - the CPU time that the conversions bench prints; the CI run's wall time
   * - R5-10
     - ngspice logged time reversals from the Icarus shim near every falling edge of
       cycle 5 at tt, and no bench read its log
     - a simulator error passes unseen
     - d_cosim delays the logic's outputs by 200 ps, longer than the largest step, so it
       never cuts back a step that Icarus has run, and the bridges are 200 ps shorter.
       conversions and dc_codes fail on any error line in ngspice's log
     - conversions and dc_codes at every corner with no error line
   * - R5-11
     - The drawn array's exit makes one DWA pair the odd unit, its pins are far apart,
       and the README claimed two things that its extraction does not show
     - costs margin and silicon
     - Not built yet: the array's new placement and pin plan come with the drawn
       comparator and bootstrapped switch. The README's two claims are corrected
     - signoff/pending
   * - R6-1
     - A unity-feedback reset on the summing nodes would hold the sample
     - blocks if built that way
     - The plan closes the reset loop on the amplifier's gates alone, which stay isolated
       from the summing nodes until amplify. Not built yet
     - signoff/pending (amp_offset_sigma)
   * - R6-2
     - The logic's supply charge was left out
     - supply bounce could not show
     - VDDD and VSSD on their own pads with 100 pF of damped decoupling, and 4.82 pC drawn
       on each rising clock edge
     - conversions at every corner, which prints the logic supply at the die
   * - R6-3
     - A full-VDD gate drive leaves no room for a 50 mV margin at ff and 1.89 V
     - breaks the limit at silicon
     - A ballast capacitor sets the gate drive near 0.95 VDD, and the row is 1.90 V
     - sample_boost_stress at every corner and crossing
   * - R6-4
     - The nets between drawn blocks would be simulated nowhere
     - false pass once more blocks are drawn
     - Those nets keep their estimated loads in spice/mikshape_core.sp until the macro is
       drawn
     - reading; amp_settling
   * - R6-5
     - 2 nH against 11.5 pF rings at 1.05 GHz with a Q of 11, leaving 0.35 of a stage-2
       LSB 3.6 ns after the stage-2 MSB step
     - silent code errors
     - Each reference capacitor sits behind 12 ohm, near sqrt(L/C) = 13 ohm, which settles
       the step within about 1 ns (0.4 uV left after 3.6 ns in a sizing deck against
       0.38 mV undamped)
     - reference_span at every corner (at most 0.98 mV at every comparator edge of either
       stage)
