Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the
requirements and the plan, worked concrete cases through it and reported the faults that
they could show. A second reading of the plan later added two cases (R2-1 and R2-2), and
a reading of the first whole converter added seven more (R3-1 to R3-7). Each
row gives the failing case, its severity, the fix now in the design and what covers it.
The figures in the failing cases are the reviewers' hand calculations on the plan, not
simulations.
A part that is not built yet is named as such, and its case stands in signoff/pending.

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
     - dc_codes bench at tt (819 and 358 within 3 LSB); Table 4.1 replay in the directed
       logic test; the model when it is built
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
     - Directed logic test (X and Z scan, DC input); the logic bench and its reset row when
       built
   * - DR-6
     - DWA_EN = 0 reuses units within a conversion (1011 against 819)
     - blocks DWA-off operation
     - Pointers advance within a conversion, which starts from the reset pair
     - Directed logic test with DWA_EN = 0; the model when it is built
   * - DR-7
     - bias_startup fails a working bias and passes a dead one
     - blocks, false pass
     - The bench prints max(0, t - 1 us) and nothing unless the final current lies within
       25 % of the designed one
     - bias_startup bench; the planted fault without the start-up device when it is built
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
     - Directed logic test changes DWA_EN and RST_N at each of the 20 cycle positions
   * - DR-11
     - Decision-error budget understated (54 to 57 mV against 50 mV)
     - costs margin
     - Targets of 4 mV comparator and 1.5 mV amplifier offset sigma; budget 39.5 mV
     - comparator_offset bench; conversions at every corner; the model's offset draws when
       built
   * - DR-12
     - SNDR margin of 0.7 dB at the worst draw
     - costs margin
     - Budgets stated on the worst draw; targets of 0.35 % residue error and 0.35 mV noise
     - The model bench when it is built
   * - DR-13
     - CI time undercounted
     - costs the 30-minute aim
     - Copies with mismatch in one deck each; model fault aimed at a typical-only row
     - The CI run time recorded in the README
   * - DR-14
     - DWA gain with Cf mismatch drawn is about 12 dB
     - costs the stretch rows
     - First-stage unit mismatch includes Cf and the eighth unit
     - The dwa_gain run of the model when it is built
   * - R2-1
     - The co-simulated logic has no delay from comparator to array, and the flow has no
       port delays, so a slow routed logic could leave stage 2 12 mV short of settling while
       every row passes
     - blocks at silicon
     - Interface budget: comparator decision 2 ns, logic clock to array 1.5 ns, array
       settling 3.5 ns. The co-simulation applies the 1.5 ns at the logic's outputs (the
       d_cosim delay); the flow will take it as its output delay
     - conversions and dc_codes benches with the delay in place; the flow's slack rows when
       the flow is built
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
       amplifier's input isolation); the CI run of d32ea80 gives 0.587 ns. The conversions rows keep
       the switch edge as their reference
     - aperture_delay (at most 0.75 ns) at every corner in the CI run. The model's part
       (model_agreement at ss_cold) is not built yet and stands in signoff/pending
   * - R3-7
     - The routed logic leaves the arrays 1.7 ns less to settle than the co-simulation
     - the conversions rows can pass while the chip gives wrong codes
     - Not built yet: per-group bounds in the SDC and in the co-simulation
     - Stands in signoff/pending under the flow rows
