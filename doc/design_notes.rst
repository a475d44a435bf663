Design notes
============

Each note records a design failure met while building mikshape, with its cause and the
fix. The blocks are simulated as schematics. Since the first-stage array was drawn, every
bench that loads it (amp_dc, amp_loop, amp_offset, amp_settle, noise, aperture, decision,
conversions) simulates its Magic extraction, as signoff/mikshape.toml runs them, and the
figures of those benches from then on come from the extracted array. Where a note names a
bench, the figure comes from that bench under signoff sim at the corner named. Where it
names none, the figure comes from an exploratory ngspice run at tt outside the benches,
which was not kept.

Comparator
----------

Hysteresis of 9.8 mV
  The first output latch was a NAND pair hung directly on the StrongARM latch nodes. A
  NAND input's capacitance depends on the state it holds, so the latch nodes were loaded
  unequally after each decision. Inverters now buffer both latch nodes into a NOR latch,
  and the hysteresis is gone (comparator_offset, tt).

Offset sigma of 4.24 mV
  A 6/0.3 um input pair missed the 4 mV target. An 8/0.4 um pair gives 3.14 mV over 30
  mismatch samples (comparator_offset, tt, 30 samples).

Hysteresis read from a continuous ramp
  At 0.4 mV a clock the up and down ramps of comparator_offset sample the input 0.04 mV
  apart, so a comparator without hysteresis read 0.36 or 0.76 mV. The hysteresis is read
  from stepped ramps at 0.2 mV a decision on the same levels, free-running and gated as the
  sequencer gates the clock, and a comparator without hysteresis reads one step, 0.2 mV
  (comparator_offset, tt). A NAND output latch hung on the latch nodes, tried on a scratch
  copy, read 11.4 mV.

Noise estimate from a frozen comparator
  The integration-phase estimate first took the input pair's gm as frozen over the
  integration time. The transient shows a drain gain of 5.9 against 11.0 for the frozen
  copy at tt, because the tail is still turning on for much of that time, so the frozen
  estimate was optimistic by about 1.4 in sigma. The noise bench now shortens the
  integration time by the ratio of the two gains, and the comparator noise at its input
  is 1.02 mV at tt and 85 C against 0.75 mV before (noise, tt, 85 C).

Apparent decision memory of 0.6 mV
  Decisions alternated near the threshold in exploratory runs at ngspice's default reltol
  of 1e-3. The effect is numerical and disappears at reltol = 1e-4, which every bench
  uses.

Capacitor arrays
----------------

Gate lines coupled into the summing nodes of the drawn array
  On the first extracted array amp_settle read 0.340 % at tt against 0.067 % on the
  schematic. Deleting the 54 couplings between TOPP or TOPN and the switch gate lines from
  the extracted netlist gave 0.095 %, so the cause was charge that each gate edge put on
  the summing nodes, up to 0.025 fF a line and unequal between the two sides. Magic couples
  a met4 edge to met3 within about 8 um and a met3 strip beside a line shields nothing, so
  the gate lines now run in a band in the middle of the channel, at least 8 um from the top
  plates, under a VSS met3 sheet. No switching gate line couples to a top plate in the
  extraction, and amp_settle reads 0.074 %, 0.067 % and 0.086 % (extracted array with the
  amplifier as it was then, amp_settle, tt, ss_cold, ff_hot).

Array bench read -40 % on the input step at ss_cold
  The array's own bench first drove the input switches' gates to VDD only, which left them
  too weak at ss_cold to charge the units in the time given. They are now driven to
  VDD + 0.9 V, as sample_boost drives them (steps, extracted array). Dot-meas lines also made
  ngspice run the analysis twice and fail the second time, so the bench measures in its
  control section.

Aperture delay of 0.62 ns at ss_cold
  The aperture bench gave 0.198 ns at tt and 0.619 ns at ss_cold. The top-plate switch
  opens when TOP_D falls to VCM plus a threshold, ahead of its 50 % point, and a minimum
  inverter drove both sides' switches. Drivers of 2 and 4 times that size bring ss_cold
  to 0.535 ns (aperture, ss_cold), and to 0.585 ns with the amplifier as released (CI run). Five times the size gave 0.521 ns, because the rest is
  the RC lag of the top plate behind the input, which only wider top-plate switches would
  cut, at the cost of more capacitance on the summing node.

Aperture bench stopped at ff, 1.71 V, 85 C
  The aperture bench stopped with a time step too small at 200 ns, where TOP1 and TRK1 rise
  together, at ff, 1.71 V and 85 C with res and cap low and with them high (make crossings).
  The two control sources were ideal, with nothing between them and the drivers' gates. They
  now drive through 50 ohm, which leaves the edges at the drivers' inputs as they were, and
  the case gives 0.109 ns (aperture, ff, 1.71 V, 85 C, res and cap low).

Tone codes off by up to 14 LSB
  The first conversions run at tt gave codes up to 14 LSB from ideal on the 3fs/8 tone,
  largest where the tone is steepest, while amp_settle with DC inputs showed a residue
  error of 0.10 %. The standard-Vt top-plate switches, with VCM at mid-rail, left about
  13 kohm, so while tracking the top plates lagged the input by about 2 ns and the
  effective sampling instant came 2.6 ns before the top-plate edge. Low-Vt switches of
  6 um (8 um in the second stage) cut the lag by a factor of 24, and the largest error is
  now 1 LSB (conversions, tt).

Residue 2.9 % short at ss_cold
  amp_settle met its row at tt (0.10 %) and ff_hot (0.12 %) but gave 2.89 % at ss_cold.
  The VCM gates of the units and of Cf, and the stage-2 tracking gates, were standard-Vt
  transmission gates at mid-rail, which are nearly off at ss and -40 C, so units that
  should rest on VCM floated. Low-Vt gates (PMOS at L = 0.35 um) bring ss_cold to 0.097 %
  (amp_settle, ss_cold).

Bootstrapped sampling gate
--------------------------

Devices above the kit's 1.95 V
  With every terminal pair of every transistor checked, the block put 2.05 V at tt, 2.12 V
  at ss_cold and 2.13 V at ff_hot across a device (sample_boost). Three causes met:
  the discharge cascode saw GATE less a falling X, the weak delay node TRKD and the NAND's
  inner node were kicked beyond the rails by the fast TRK edges, and the bottom plate B was
  grounded while GATE was still high. The fix, reached over twenty variants of the block
  run at the three corners: X falls through a weak device with a 10 fF cap while a low-Vt
  cascode pulls GATE down, TRKD carries a 45 fF cap and is slow on both edges, the NAND
  became an inverter of TRKD so that B is grounded only after GATE has fallen, and the B
  pull-down is 6 um wide against its dip at the start of tracking. The worst pair is now
  1.869, 1.907 and 1.942 V (sample_boost, tt, ss_cold, ff_hot) and 1.948 V at ff, 1.89 V,
  -40 C (sample_boost, ff_cold_highv crossing). The gate now takes about 1.1 ns instead
  of 0.2 ns to release the input switches, which still leaves 3.5 ns before the first
  decision.

Bottom plate dragged to -0.6 V at the start of tracking
  The boost capacitor's bottom plate was released together with TRK while GATE drew its
  charge, which put 2.4 V across a device. The plate is now released through a NAND of
  TRK and a delayed TRK, and the dip is -0.09 V (sample_boost, tt).

Discharge cascode over stress
  The discharge device pulled the cascode's midpoint down before GATE fell, leaving
  2.24 V from drain to source. A narrower discharge device and a wider cascode bring it
  to 2.05 V for 50 ps at tt and 2.12 V at ss_cold, which is still above VDD and stays
  open.

Stress margin of 8 mV at ff_hot
  The bootstrapped gate put 1.942 V across a device at ff_hot and 1.948 V at ff, 1.89 V,
  -40 C against the kit's 1.95 V, and 1.952 V at ss_cold once the bench's input spanned
  0.35 to 1.45 V (full scale at either end of the common-mode range). The row now holds
  the block 50 mV under the limit. Three attempts are recorded here.
  (1) A 36 fF ballast from GATE to B sets the gate drive near 0.95 VDD, and B is grounded
  while XMPS still ties GATE to T, so GATE falls with B. X then no longer drops under a
  high GATE. The worst pair fell to 1.9016 V at ff_hot (BDG to VSS) and 1.9015 V at ff,
  1.89 V, -40 C (P to VSS), but the caps that held the logic nodes inside the rails
  slowed the release from 1.1 ns to 3.2 ns at ss_cold (sample_boost at every corner and
  crossing). (2) A GATE-to-B pull-down on P released the switches in 0.8 to 1.3 ns at
  ss_cold, but every logic node of the block still kicked 10 to 15 mV past a rail, 1.905
  to 1.92 V at ff_hot (exploratory decks of the block, not kept). (3) Stiffer restoring
  devices in place of larger caps: low-Vt pull-downs that take over early in their
  input's edge, a short XMDP1 (its coupling grows with the square of its length), a slow
  PD rise where it sets no part of the release, and a keeper on PD. The worst pair is now
  1.8968 V at ff_hot and 1.8977 V at ff, 1.89 V, -40 C, and the release 3.0 ns at ss_cold
  (sample_boost at every corner and crossing). The decision bench, with the controls at
  the logic's bounds, reads 2.06 mV at ss_cold with this release (decision, ss_cold).

Residue amplifier and bias
--------------------------

PMOS bias diodes out of headroom
  Narrow pfet_01v8 diodes needed 1.3 V of source-gate voltage at 5 uA and pulled the
  PMOS cascode bias to 0.08 V. Low-Vt PMOS fixed the headroom but has an intrinsic gain
  of only 10 to 30, which gave 52 dB. Standard pfet_01v8 at L = 1 um and larger widths
  restores both.

Slow common-mode convergence
  The switched-capacitor CMFB removed only about 30 % of the common-mode error a cycle
  from a floating start. The CMFB node is now reset to VBN in every reset phase, so each
  amplify starts from the balanced bias.

Start-up node stuck at 0.66 V
  The start-up sense device was too weak at VBN = 0.63 V, so the start-up kept injecting
  current into the running core. A wider and longer sense device (4/0.5 um) releases it.

Output common mode 55 mV high at ss_cold
  At ss and -40 C the mid-rail reset, refresh and share switches were nearly off, so the
  outputs were reset to 0.88 and 1.08 V instead of VCM. Low-Vt, wider switches fix the
  reset. The 12 mV that remained is the next note.

Output common mode 12 mV high at ss_cold
  Resetting CMFB to VBN left a corner-dependent current imbalance, which the reset
  multiplied by about 2.2 at the outputs (0.9123 V at ss_cold against the 0.89 to 0.91 V
  row). CMFB and the sense caps' bottom plates now reset to a reference from a half-scale
  replica of one output branch inside residue_amp, and the output common mode is 0.8997,
  0.9008 and 0.8989 V (amp_dc, tt, ss_cold, ff_hot, schematic). The fold nodes also kicked
  VBPC by up to 80 mV through the cascode gates, which moved the common mode by 5 mV at
  full swing; a 1 pF MIM from VBPC to VDD holds it.

Amplifier offset of 3.9 mV sigma
  The new offset bench showed about 3.9 mV sigma for the low-Vt 4/0.3 um by 4 input pair
  against the 1.5 mV that the decision budget leaves. A standard-Vt pair of 32/0.5 um in 8
  fingers gives 1.24 mV over 30 samples (amp_offset, tt, extracted array), because the
  standard device needs 2.6 times less area for the same offset. Its capacitance adds
  about 80 fF to each summing node, so the comparator sees about 0.47 of the input instead
  of 0.58, and its gate-drain capacitance through the fold nodes cost static gain, which
  longer cascodes (L = 2 um) and re-centred cascode bias restored. Matched devices are now
  single instances with nf fingers, because copies made with m share one mismatch draw.

Summing nodes off by 121 mV at the first decision
  The decision bench, which sets the summing nodes at each stage-1 comparator edge against
  their settled value, read 121 mV at the converter input at tt, and 36 mV near the
  threshold of the second decision, with the larger input pair (decision, tt). Without the
  amplifier on the summing nodes the nodes stayed flat between edges. Each DAC step moved
  the pair's tail and fold nodes, which settled back through the pair's 80 fF for tens of
  nanoseconds. The pair's gates are now held at VCM in reset and joined to the summing
  nodes by transmission gates only in amplify. The decision error is 3.1 mV and the
  comparator sees 0.725 of the input instead of 0.41 (decision, tt), while amp_settle
  stays at 0.075 % (amp_settle, tt, extracted array).

Amplifier offset of 2.08 mV sigma after the input isolation
  With the isolation switches in place the amplifier's offset is 2.08 mV sigma over 30
  samples (amp_offset, tt, CI run of 8a8d8e3) against the 1.5 mV row. The same 30 samples
  with the switches taken out of a scratch copy gave 1.24 mV, which first pointed at the
  switches' charge injection. A 20 mV source in series with the gate of one input device
  moves the offset by 31.3 mV, though, and the same source at the larger isolation PMOS by
  0.46 mV (exploratory runs of the amp_offset deck, tt). The gates are reset to VCM, which
  holds the pair off balance by its own offset. In amplify the loop balances it, and the
  pair's gate charge, Cgs times the offset, moves onto the summing nodes, so the offset
  grows by a factor of 1.56. Three fixes were tried, and none is kept, so the row stands in
  signoff/pending with 2.06 mV (amp_offset, tt, CI run of d32ea80, with the cascodes of the
  gain note below).

  1. NMOS-only isolation and reset switches of 0.42/0.15 um gave 1.89 mV (amp_offset, tt,
     30 samples), because the switches were not the cause.
  2. Each gate tied to the opposite output in reset, with the output reset switches
     removed, balanced the pair before amplify (20.6 mV for the 20 mV source, 1.56 mV
     over 30 samples at tt). That reset loop oscillated at about 60 MHz at ss_cold
     (amp_dc, ss_cold), because its switches, near threshold at mid-rail, put a pole below
     the loop's crossover, and the outputs' common mode in reset was left to the tail's
     output conductance.
  3. Gates left floating in reset keep the charge of the last amplify, where the loop had
     balanced the pair (18.9 mV for the 20 mV source, 1.30 mV over 30 samples at tt). They
     also keep a trace of the last residue, and amp_settle read 0.62 % at ss_cold against
     0.061 % (amp_settle, ss_cold), with each residue off by about 0.5 % of the one before.
     A 10 fF cross-coupled neutralising capacitor on each gate did not change that
     (0.66 %), so the trace is not the input pair's gate-drain charge.

  Steering the tail current past the pair in reset, so that the pair is off when its
  gates are set, gave 25.1 mV for the 20 mV source in an exploratory run and was not
  taken further. A balanced reset needs the outputs' common mode held apart from their
  difference in reset, which the present switched-capacitor CMFB does not give.

  Sizing the pair cannot reach the row either. The pair's own offset falls as one over the
  square root of its area A, while the part that its gate charge adds grows with A, so the
  offset goes as (1 + bA) / sqrt(A) with bA = 0.56 today (the factor of 1.56). That is
  least at bA = 1, an area 1.79 times today's, where it is 2 / sqrt(1.79) = 1.50 times the
  pair's present 1.32 mV, about 1.97 mV. No pair size gives 1.5 mV while the gates are
  reset to VCM.

Decision error of 11.7 mV at ff_hot
  The decision bench read 3.1 mV at tt and 1.5 mV at ss_cold but 11.7 mV at ff_hot (CI run
  of 8a8d8e3), against the 8 mV row, most of it at the first decision with inputs of 0.6 V.
  A run with the summing nodes read every few nanoseconds showed them within 1.1 mV of
  their settled value until the comparator's clock began to rise, and 7.3 mV closer to zero
  at its 50 % point 75 ps later (decision, ff_hot). The comparator's input capacitance
  changes as its clock rises and pulls the two nodes toward each other by 1.7 % of their
  difference. That kick cannot change the sign that the comparator sees, so it is no decision
  error, and it is gone once the comparator resets. The bench now reads the nodes 100 ps
  before the 50 % point, where the 150 ps edge has not begun, prints the kick apart, and
  keeps in the later decisions whatever a kick leaves behind. It reads 2.41, 2.12 and
  2.71 mV at tt, ss_cold and ff_hot (decision, CI run of d32ea80).

Gain of 65.6 dB at ff, 1.71 V, 85 C with res and cap low
  amp_dc read 65.56 dB there against 66 dB (make crossings), and 70.26 dB with res and cap
  high. At the top of the swing (1.25 V out) the output PMOS cascode had 0.155 V across it
  against a saturation voltage of 0.193 V, while the PMOS source under it had 0.32 V
  against 0.144 V (an exploratory copy of the amp_dc deck at that corner). The 1 um
  cascode bias diode gains overdrive faster with temperature than the cascodes, so the
  fold nodes fall by 0.13 V from -40 to 85 C and the hot corners give the sources headroom
  that the cascodes lack. The diode is now 1.6 um wide, which leaves the sources 0.23 V at
  tt and 0.28 V at 85 C and 1.71 V, and the output cascodes are 80/1.5 um instead of 70/2 um
  so that their lower Vsg fits under the higher VBPC. The crossing reads 73.3 dB and ss at
  1.71 V and 85 C 74.7 dB (amp_dc, crossings). The loop is slightly more damped, and amp_dc
  at ss_cold, which still moves by 40 uV at its sample point, reads 76.3 dB against 79.1 dB,
  with amp_settle at 0.060 % at ss_cold (amp_dc and amp_settle, signoff sim).

Start-up window over corners
  One fixed designed current cannot hold within 25 % over the corners, because the core
  current follows kT/q over the resistor (3.5 to 6.4 uA). The bench takes the designed
  value as n ln(4) kT/q over R with n = 1.4, R read from a copy of the core's resistor at
  the corner, and the final currents lie 9 to 13 % above it (bias_startup, schematic, tt,
  ss_cold, ff_hot).

Gain of 61.8 dB and 11.3 MHz loop bandwidth at ss_cold
  amp_dc reads the gain at the end of a 100 ns amplify, so slow settling at ss_cold cut
  the reading, and the loop's unity-gain frequency was 11.3 MHz against 12.8 MHz. The tail
  was raised from 41.5 to 55.5 units and the PMOS sources were lengthened to 2 um, which
  gives 75.4 dB and 13.5 MHz at ss_cold (amp_dc and amp_loop).

Loop bandwidth check failing at ss, 1.71 V, -40 C
  amp_loop prints its margins only if the step's settling agrees with the loop analysis.
  It set the time constant of the step against the unity-gain frequency, and the two lay
  27 to 31 % apart at every corner (make crossings), so the case with res and cap low at ss,
  1.71 V and -40 C gave no figure. With about 78 degrees of margin a two-pole loop settles
  on a real closed-loop pole about 1.5 times its unity-gain frequency. The bench now sets
  the step against the slower closed-loop pole from the measured unity-gain frequency and
  margin, and that case gave 74.8 degrees and 21.8 MHz from the step against 27.6 MHz
  predicted (amp_loop, crossing corner, with the output cascodes of 70/2 um that the gain
  note above replaced). The run of make crossings on d32ea80 gives 77.0 degrees there.

No operating point for the loop analysis
  With the CMFB node reachable only inside the amplifier, a bench tie created a new node
  and the .op put both outputs at 1.74 V. The CMFB node is now the port CMFB. Even then,
  the few pA of leakage on the node cost volts across 1 TOhm, so amp_loop steps its tie
  source until the node sits at its settled transient value, and holds the last amplify
  for 1 us before reading it.

Gain read 90 ns into amplify
  amp_dc took the least chord over 0.35 V steps of the output, each read 90 ns into a
  100 ns amplify. Read at 30, 50, 70 and 90 ns the same deck at ss_cold gave 35.9, 51.8,
  65.9 and 76.3 dB, so the figure was the loop still settling. The bench now holds
  amplify for 1.2 us, reads the local slope at -0.7, 0 and +0.7 V from steps of 0.1 V,
  and prints the gain only when it moved less than 0.5 dB between 400 ns and 1 us. At the
  configuration's reltol of 1e-4 the floating summing nodes wandered by about 1 uV over
  the long amplify, which moved the middle slope by 1.3 dB, so the deck runs at reltol
  1e-6 (amp_dc, tt, ss_cold, ff_hot).

Gain of 64.8 dB at +-0.7 V at ff, 1.71 V, 85 C with res and cap low
  Read at +-0.7 V, the gain at that crossing fell to 64.8 dB against 81.9 dB in the
  middle (amp_dc, ff_hot_lowv_rclow crossing). At +0.75 V the high output sits at
  1.276 V and its PMOS cascode keeps only 2 mV of vds above vdsat, because res low raises
  the bias current and leaves VBPC at 0.322 V. The cascode-bias diode XMP5 went from
  1.6 to 2 um, which moves 35 mV of headroom from the PMOS sources to the cascodes:
  68.6 dB there, 71.2 dB at ss, 1.71 V, 85 C and 78.5 dB at ss_cold (amp_dc). A 2.4 um
  diode gained 0.9 dB more at the crossing but left the sources 40 mV above vdsat at
  ss_cold (76.6 dB).

Bias mirrors drawn with m
  Copies made with m draw one mismatch, so bias_gen's m=2 and m=8 mirrors drew the error
  of a single device. They are multi-finger devices now, which the kit's models draw
  once per instance over the whole area, as separate instances would be (within 5 % on
  1000 copies). The core current's sigma over 200 copies fell from 5.12 % to 2.95 %
  (exploratory mismatch decks, tt). The stage-2 array's groups were written with m and
  mult, which the kit's capacitor model already draws per unit (0.035 % for a group of 64
  against 0.29 % for a unit), and are now written out unit by unit.

Package and top level
---------------------

Top level five times slower in its package
  With each pin behind 2 nH and 0.2 ohm, the top level at tt advanced about five times
  slower than with ideal supplies (0.3 us decks run side by side for three minutes each,
  outside the benches). The die's grounds float on their bond wires against the few
  hundred femtofarads of pads and buffer gates that the ideal bridges and the input
  sources hold to the board, which rings near 10 GHz with a Q of several hundred, and the
  solver follows every cycle of it. A 100 ohm loss across each bond wire's inductance,
  a lumped form of the wire's skin effect, damps those modes and leaves the wire as it was
  up to about 1 GHz (1.6 ohm of extra series resistance at 1 GHz). It doubled the speed.

Logic supply charge from a clock buffer
  The logic's charge was first drawn by a clkbuf_16 of the kit charging 2.68 pF from VDDD
  on every rising clock edge, inside the top level. It made the run 2.2 times slower again,
  and a behavioural source on the buffered clock was slower still. The charge is now a
  triangular current of 1 ns from VDDD to VSSD in the bench, 4.82 pC on every rising edge,
  which costs about 15 % (same decks).

Time reversals in the co-simulation
  ngspice logged "time reversal" from the Icarus shim near each falling edge of cycle 5
  at tt (28 times in the release's conversions run, many times at the first clock edge in
  the packaged top level). d_cosim cannot undo a step that Icarus has run. When the logic
  answered an input within a step, d_cosim cut that step back to the output's time, but
  Icarus had already been run to the step's end, so the retried step began before the
  logic's own time. The logic's outputs now leave 200 ps after the event that makes them
  (the d_cosim delay), longer than the largest step of the benches (0.1 ns), so d_cosim
  places every output without cutting a step. Each bridge delay is shorter by the same
  200 ps, and the conversions and dc_codes benches fail on any error line in ngspice's log.

Top level at the configuration's reltol
  At reltol 1e-4 the packaged top level took 67 min of CPU at tt. At 1e-3 it took 45 min
  and gave the same 12 codes, with the held top-plate samples within 0.097 mV of the
  1e-4 run (0.05 LSB) (conversions deck at tt run at both settings, before the decoupling
  fix). The top level now runs at 1e-3, and every block bench keeps 1e-4.

Decoupling on the wrong terminal
  The MOS decoupling capacitors of VDD and VDDD had their gates on the ground, so they
  were off devices and decoupled nothing. VDDD swung from 1.49 to 2.09 V at the die on
  every clock edge, and sample_boost's TRK-VDD pair read 2.04 V in the top level at
  ff_hot, because TRK comes from a buffer on the bouncing VSSD (conversions, tt and
  ff_hot). With the gates on the supplies VDDD stays within 1.78 to 1.84 V at tt and
  1.87 to 1.92 V at ff_hot, and the worst sample_boost pair in the top level is TRK to VSS
  at 1.84 V at tt and 1.92 V at ff_hot (conversions, package in place). That pair is
  across XMIN1, whose gate is TRK from the VDDD domain: the ground bounce between VSSD
  and VSS adds to it, so the top level reads 21 mV over the block bench's 1.90 V at
  ff_hot, still 28 mV under the kit's 1.95 V.

Fitted sampling instant 0.1 ns early at ss_cold
  With the model's aperture taken from the aperture bench, the instant fitted to the top
  plates of the conversions run lies 0.078, 0.097 and 0.023 ns earlier than the bench at
  tt, ss_cold and ff_hot (conversions and aperture, package in place), against the
  row's 0.1 ns. The fit moves by about 0.02 ns with the number of samples (0.114 ns at
  ss_cold over the first ten of the twelve), and it reads 0.04 ns later when the top
  plates are read 300 ps instead of 100 ps before the first comparator edge. The top
  plates are therefore most likely still settling from the bottom plates' move to VCM
  at the first decision at ss_cold, where the bootstrapped gate takes 3.0 ns to release
  the input switches, and that residue follows the input some nanoseconds after the
  sample. The row holds with 3.5 ps to spare at ss_cold. The aperture bench runs in the
  package (0.5835 ns at ss_cold against 0.5883 ns without it).

Noise bench killed for memory
  In one clean-clone CI run the kernel killed two of the noise bench's ngspice runs for
  want of memory (exit code -9, input_noise not measured), while the five mismatch samples
  and the even tone ran beside it, each top level holding 630 MB and the conversions bench
  starting two block decks at a time. The conversions bench now runs its block decks one
  at a time, and the long runs outside CI are made after it. The CI run alone peaked at
  about 10 GB of the machine's 24 GB (sampled every 5 s).

Control logic
-------------

Fourth pointer entry without reset
  Indexing the three-entry pointer memory with a two-bit slot made synthesis build a
  fourth entry that no reset reached. The memory is now written by a per-slot enable and
  read through a case statement.

Reset seen by one clock edge only
  A reset pulse seen only by a falling edge cleared the working pointers but not the
  pointer memory, after which stored pairs no longer summed to 0 modulo 7. Every
  falling-edge register is now cleared by a registered copy of RST_N.

Decision path of the pointer logic
  The stage-1 decision may arrive 3.35 ns after the rising edge (flow/constraint.sdc), and
  the falling-edge pointer and unit registers take it shortly after 5 ns. To keep the ring
  addition and the unit selection out of that window, the RTL computes both possible next
  pointers and unit masks from registers while CLK is high, and the decision only steers
  the multiplexers in front of the registers.
  The routed logic leaves 0.30 to 0.39 ns of slack on these paths (flow bench, slow
  corner, extracted layout).

Pointer pair spoiled by a split decision
  The logic stored both pointers of each conversion. A stage-1 decision that changes
  within the falling-edge registers' setup window, as a comparator near its balance point
  can, may be taken one way by the positive pointer and the other way by the negative one.
  The stored pair then no longer sums to 0 modulo 7, and in odd mode on the 3fs/8 tone a
  unit is driven both ways in 10 of the next 58 conversions until reset (a hand-worked
  case of the review of the changed plan, R4-1). Only the positive pointer is stored now,
  and each conversion's negative pointer starts at its negative modulo 7, so such a
  decision spoils only its own conversion. The logic bench gives 0 mismatches against the
  model on the changed memory (logic bench, RTL in Icarus).

Stage-2 release on the rising edge
  up2 and dn2 are the stage-2 SAR registers gated by a rising-edge register that releases
  the array at rising edge 8, so their group has two bounds in flow/constraint.sdc (2.30 ns
  after a falling edge for the DAC steps, 2.45 ns after a rising edge for the release). The
  gate makes them the slowest array controls (2.246 ns against about 2.14 ns for up1 and
  dn1, flow bench, slow corner, extracted layout). The co-simulation delays the whole group
  by the later bound, 2.45 ns.

Noise
-----

Input-referred noise of 1.00 mV at tt and 85 C
  The first noise bench gives 1.00 mV at tt, 1.75 mV at ss_cold and 0.67 mV at ff_hot,
  all at 85 C, against the 0.6 mV row (noise, signoff sim, schematic). Sampling,
  amplifier and stage-2 sampling add to about 0.35 mV at tt. The rest is the stage-2
  comparator's part, taken from .noise at the comparator's static evaluation point and
  integrated over 1/(2 t_dec). At that point the StrongARM's latch has pulled both drains
  to 0.03 to 0.09 V, so the input pair sits in deep triode with little gm, which overstates
  the noise of a comparator that is regenerating. The comparator's part is now estimated
  in its integration phase (the comparator note above), referred through the stage-2
  attenuation as well as the gain of 4, and the row is met.

  The input isolation of the amplifier added two junctions to each summing node, and their
  leakage through the 1 TOhm ties of the noise and amp_loop benches put the amplify
  operating point 0.5 to 0.9 V off the transient. The ties are now 1 GOhm, which still leaves the transient
  alone, and the tied point lies within 0.06 mV of it (noise, tt, 85 C) and within 7 mV at
  the outputs (amp_loop, tt, ss_cold, ff_hot).

  Two bench problems were met on the way. The bare top-plate noise kept growing with the
  upper integration limit, because it picks up the bottom switches' noise far above the
  top switch's pole, where it moves no charge. The bench therefore takes the noise of the
  sampled charge (top plate less the gain-weighted bottom plates), which gives the expected
  kT/C. The CMFB tie also diverged when it was searched by secant on a railed output, so
  the bench first matches the CMFB node, then bisects on the output common mode.

Error model and its bench
-------------------------

Amplifier copies with the array took 15 minutes
  The model bench first built each of its 10 mismatched amplifier copies with bias_gen,
  the switch drivers and the extracted first-stage array, as the amp_offset deck does. At tt
  the deck reached 80 ns of its 400 ns in 3 minutes of CPU. The copies now carry the
  amplifier with its own feedback network made of kit MIM units and the array's top-plate
  and Cf switch sizes, and share one bias generator, which takes 53 s (model, tt). The
  isolation and reset switches whose gate charge sets most of the offset sit inside
  residue_amp, so they stay in every copy. The copies give 2.66 mV sigma at the amplifier's
  input over 10 copies, against 2.06 mV over the 30 samples of amp_offset (model and
  amp_offset, tt, schematic amplifier).

Aperture bench took 14 minutes a corner
  The aperture deck ran with a 20 ps step limit over 1 us of the whole core. With 100 ps
  it gives 0.1648 ns at tt and 0.5865 ns at ss_cold, against 0.1648 and 0.587 ns with
  20 ps, in under 3 minutes of CPU (aperture, signoff sim, tt and ss_cold), so the deck now
  uses 100 ps and the model bench runs the same deck.

Residue gain error from three residues
  amp_settle prints its worst residue error, which mixes the static gain error with the
  settling of a large step. The model took a line fitted through the three residues
  (+0.6, -0.6 and +0.06 V) against their ideal values, whose slope gave the gain error
  that scales every residue: -0.015 % at tt (model, tt, extracted array), because the
  extracted Cf carries slightly less fringe than four input units. The amplifier fault of
  tests/faults/amp_tail_slip.patch read 5.49 % there and the model's SNDR falls to
  44.3 dB (model, tt, patched copy).

Sampling instant of the conversions run
  The conversions bench first fitted the sampling instant and gain to the top plates of
  the same run that model_agreement judges, so the row could not catch an aperture that
  the aperture bench got wrong (a fit of 0.526 ns at ss_cold agreed to 0 LSB rms). The
  bench now runs the settling, noise, aperture and unit-capacitor decks beside the top
  level and builds the model's parameters from them exactly as the model bench does. The
  fit stays as a cross-check with its own row, aperture_fit: 0.073, 0.067 and 0.026 ns from
  the aperture bench at tt, ss_cold and ff_hot (conversions, package in place). A test on a
  recorded tt run shows an aperture 0.5 ns off giving more than 1 LSB rms.

Residue gain error from the two largest residues
  The three-point fit through +0.6, -0.6 and +0.06 V also carried the small residue's
  settling. amp_settle now adds residues of +0.7 and -0.7 V and prints each ideal value
  beside its residue, and the model takes the gain error from the chord through those
  two, where the offset cancels: 0.006, 0.025 and 0.040 % at tt, ss_cold and ff_hot
  (amp_settle, before the cascode bias change).

Shaping test at DC
  A single unit 1 % off also moves the mean of the seven rotated units, which is an
  inter-stage gain error that DWA cannot shape. The shaping tests therefore compare against
  an array whose seven units sit at their mean, and keep the input 5 mV clear of the
  stage-1 thresholds so both arrays take the same decisions. A DC test that only asks for
  a deep notch at DC cannot fail with the product's pointer offset of 3, because
  1 - z^-3 has a zero at DC too, so the test also requires the error to be open at fs/3,
  which only the offset of 1 gives.
