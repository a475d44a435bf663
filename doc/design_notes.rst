Design notes
============

Each note records a design failure met while building mikshape, with its cause and the
fix. Every figure is from a schematic simulation. Where a note names a bench, the figure
comes from that bench under signoff sim at the corner named. Where it names none, the
figure comes from an exploratory ngspice run at tt outside the benches, which was not
kept.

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

Apparent decision memory of 0.6 mV
  Decisions alternated near the threshold in exploratory runs at ngspice's default reltol
  of 1e-3. The effect is numerical and disappears at reltol = 1e-4, which every bench
  uses.

Capacitor arrays
----------------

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

Bottom plate dragged to -0.6 V at the start of tracking
  The boost capacitor's bottom plate was released together with TRK while GATE drew its
  charge, which put 2.4 V across a device. The plate is now released through a NAND of
  TRK and a delayed TRK, and the dip is -0.09 V (sample_boost, tt).

Discharge cascode over stress
  The discharge device pulled the cascode's midpoint down before GATE fell, leaving
  2.24 V from drain to source. A narrower discharge device and a wider cascode bring it
  to 2.05 V for 50 ps at tt and 2.12 V at ss_cold, which is still above VDD and stays
  open.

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
  reset. The common mode still sits 12.3 mV high at ss_cold against the 10 mV bound of the
  amp_dc check (amp_dc, ss_cold), because the CMFB must move away from VBN by a corner
  dependent current mismatch that the reset to VBN multiplies by about 2.2. This stays
  open.

Gain of 61.8 dB and 11.3 MHz loop bandwidth at ss_cold
  amp_dc reads the gain at the end of a 100 ns amplify, so slow settling at ss_cold cut
  the reading, and the loop's unity-gain frequency was 11.3 MHz against 12.8 MHz. The tail
  was raised from 41.5 to 55.5 units and the PMOS sources were lengthened to 2 um, which
  gives 75.4 dB and 13.5 MHz at ss_cold (amp_dc and amp_loop).

No operating point for the loop analysis
  With the CMFB node reachable only inside the amplifier, a bench tie created a new node
  and the .op put both outputs at 1.74 V. The CMFB node is now the port CMFB. Even then,
  the few pA of leakage on the node cost volts across 1 TOhm, so amp_loop steps its tie
  source until the node sits at its settled transient value, and holds the last amplify
  for 1 us before reading it.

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

Noise
-----

Input-referred noise of 1.00 mV at tt and 85 C
  The first noise bench gives 1.00 mV at tt, 1.75 mV at ss_cold and 0.67 mV at ff_hot,
  all at 85 C, against the 0.6 mV row (noise, signoff sim, schematic). Sampling,
  amplifier and stage-2 sampling add to about 0.35 mV at tt. The rest is the stage-2
  comparator's part, taken from .noise at the comparator's static evaluation point and
  integrated over 1/(2 t_dec). At that point the StrongARM's latch has pulled both drains
  to 0.03 to 0.09 V, so the input pair sits in deep triode with little gm, which overstates
  the noise of a comparator that is regenerating. The row stays open until the comparator's
  noise is estimated in its integration phase.

  Two bench problems were met on the way. The bare top-plate noise kept growing with the
  upper integration limit, because it picks up the bottom switches' noise far above the
  top switch's pole, where it moves no charge. The bench therefore takes the noise of the
  sampled charge (top plate less the gain-weighted bottom plates), which gives the expected
  kT/C. The CMFB tie also diverged when it was searched by secant on a railed output, so
  the bench first matches the CMFB node, then bisects on the output common mode.
