Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the
requirements and the plan, worked concrete cases through it and reported the faults that
they could show. A second reading of the plan later added two cases (R2-1 and R2-2). Each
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
     - Not built yet: the drawn array stands in signoff/pending with this rule
