# mikshape datasheet

mikshape is a 10-bit, 5 MS/s SAR-assisted pipeline ADC for the SKY130 process, made for the low-IF path of a narrowband receiver whose channel lies near fs/3. A 3-bit first stage samples the differential input on a 7-unit thermometer capacitor array and decides three bits with a StrongARM comparator. A folded-cascode amplifier with a gain of 4 hands its residue to an 8-bit binary SAR, and one bit of redundancy absorbs first-stage decision errors of up to ±50 mV.

The first stage picks its units by band-pass data-weighted averaging (DWA). Conversion i starts from the pointer pair that conversion i − 3 left, so the mismatch of the seven units is shaped by 1 − z⁻³ and leaves a notch at fs/3. With DWA_MODE high the even type is used instead, which starts from conversion i − 2 and alternates the pointers' direction every two conversions, giving 1 + z⁻² and a notch at fs/4.

```
 VINP/VINN ──► sample_boost ─► cdac1_array (8+8 units, 2+2 Cf units) ─► residue_amp (x4) ─► cdac2_array (128+128 units)
                                   │ top plates   ▲ cdac1_drivers             ▲  SC CMFB          │ top plates
                                   ▼                                        │ bias_gen          ▼
                               comparator ──► mikshape_ctrl (SystemVerilog) ◄────────────────── comparator
                                                  │ DWA pointers, SAR sequencing, output code
 CLK, RST_N, DWA_EN, DWA_MODE ────────────────────┘──► DOUT[9:0], DVALID
```

## Main figures

| Figure | Value | Source |
|---|---|---|
| Resolution, sample rate | 10 bits, 5 MS/s (100 MHz clock) | design |
| Full scale | 2 Vpp differential (VREFP − VREFN = 1.0 V) | design |
| SNDR, Nyquist band, worst of 200 mismatch draws | 57.3 dB at tt, 56.8 dB at ff_hot (the worst corner) | model |
| In-band SFDR (fs/3 ± fs/32), worst of 200 draws | 75.5 dB at ff_hot (the worst corner) | model |
| In-band SNDR, worst of 200 draws | 66.4 dB at ff_hot (the worst corner) | model |
| DWA gain, first-stage unit mismatch only | 12.3 dB at ss_cold (the worst corner) | model |
| Input-referred noise at 85 C | 0.454 mV rms at ff_hot (the worst corner) | .noise estimate |
| Largest code error, 8 codes of a −1 dBFS tone at 3fs/8 | 1 LSB at tt, 3 LSB at ss_cold | transistors in the package |
| Power, transistors | 0.490 mW at tt | transistors in the package |
| Power, control logic | 0.87 mW at tt with default activity | flow's power report |
| Reference span at the comparator edges | within 0.15 mV of its mean at every corner | transistors in the package |
| First-stage array | 56.80 × 52.40 µm | drawn layout |

The sources are described under Results. The model figures come from block simulations at each corner, and the transistor figures from the whole converter in ngspice in its package (see Environment), with the control logic co-simulated.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V analog supply (1.71 to 1.89 V) and ground |
| VDDD, VSSD | supply | 1.8 V supply and ground of the control logic and its output buffers, on their own pads |
| VINP, VINN | input | Differential input, 2 Vpp differential full scale, common mode 0.9 V ± 50 mV |
| VREFP, VREFN, VCM | input | References of 1.4 V, 0.4 V and 0.9 V from the board, decoupled on chip by 11.5 pF each behind 12 Ω |
| CLK | input | 100 MHz master clock, 20 cycles a conversion |
| RST_N | input | Synchronous reset, active low. It clears every register, the pointer memory included; hold it low for at least one full clock |
| DWA_EN | input | Sampled at each stage-1 sampling edge. High selects DWA, low starts every conversion from the reset pointer pair (fixed thermometer order) |
| DWA_MODE | input | Sampled with DWA_EN. Low selects the odd type (1 − z⁻³, notch at fs/3), high the even type (1 + z⁻², notch at fs/4) |
| DOUT[9:0] | output | Offset-binary code, 512 at zero input, clamped at 0 and 1023 |
| DVALID | output | High for one cycle with each code, once a conversion, equal codes included. The first comes 23 cycles after the first sampling edge after reset |

The code is DOUT = clamp(128·D1 + D2 − 64, 0, 1023), where D1 is the number of first-stage units on VREFP and D2 the stage-2 word. An input beyond full scale clamps at 0 or 1023 and recovers in the next conversion.

## Environment

Every figure of the whole converter (the conversions, dc_codes and even-tone runs) and the decision bench assume the package and board below, and you should give the converter no worse. tb/package.sp holds the model.

| Item | Model |
|---|---|
| Bond wire of each of VDD, VSS, VDDD, VSSD, VREFP, VREFN and VCM | 2 nH and 0.2 Ω in series, with 100 Ω across the inductance for the wire's skin-effect loss |
| Pad | 0.5 pF to the die's ground on every pin but the grounds |
| References | Board drivers of 1 Ω behind each bond wire, at 1.4 V, 0.4 V and 0.9 V |
| Supplies | Board planes at VDD (1.71 to 1.89 V by corner) and 0 V |
| Logic supply charge | 4.82 pC on each rising edge of CLK, drawn from VDDD to VSSD as a 1 ns triangle. It is the routed logic's 0.868 mW at tt and 100 MHz (flow bench) divided by 1.8 V and 100 MHz, all of it put on the rising edge |
| Input | Each of VINP and VINN from a source behind 100 Ω |
| Clock | CLK from a source behind 50 Ω with 100 ps edges |

On chip, each reference is decoupled by 11.5 pF of MIM capacitance behind 12 Ω of poly, close to sqrt(2 nH / 11.5 pF) = 13 Ω, so the reference returns from an array step within about 1 ns instead of ringing at 1 GHz with a Q of 11. VDD carries 40 pF of gate oxide behind 6 Ω and VDDD 100 pF behind 4 Ω, both near the square root of the bond wire's inductance over their capacitance. Every control line reaches the analog core through the kit's sky130_fd_sc_hd__buf_2 on VDDD.

| Decoupling | Capacitance | Area |
|---|---|---|
| VREFP, VREFN, VCM | 11.5 pF each, cap_mim_m3_1 | 6 × 30 × 30 µm each, 16 200 µm² in all |
| VDD | 40 pF, nfet_01v8 gate oxide | 4 800 µm² of gate |
| VDDD | 100 pF, nfet_01v8 gate oxide | 12 000 µm² of gate |

## Timing

A conversion takes 20 cycles of CLK. Each comparator evaluates while CLK is high in its own decision cycles only. The logic takes each decision and switches its array on the falling edge, and the array settles while CLK is low.

| Cycles | Stage 1 | Residue amplifier | Stage 2 |
|---|---|---|---|
| 0 to 4 | tracks the input on its bottom plates | reset | decisions 1 to 5 of the previous sample |
| 5 | top plates open on the rising edge (the sampling instant); bottom plates to VCM on the falling edge | reset | decision 6 |
| 6, 7, 8 | decisions 1 to 3 with 4, 2 and 1 DWA-selected units | reset | decisions 7 and 8; DOUT is written in cycle 8 |
| 9 to 18 | holds its residue | amplifies for 100 ns | tracks the amplifier output |
| 19 | holds | released on the falling edge | samples on the rising edge |

The latency from the sampling instant to DOUT is 23 cycles. The effective sampling instant lies ahead of the 50 % point of the top-plate switch's gate by the aperture delay in the results table (aperture_delay). A constant delay shifts only the phase of the output.

The control logic is routed by the stock OpenROAD flow on sky130hd, and flow/constraint.sdc bounds each group of its outputs after the clock edge that launches it. In every top-level run each group reaches the analog core's pins at its bound at ss_cold, within 0.02 ns: the co-simulated logic delays it by the bound less the d_cosim model's own 0.2 ns and the output buffer's delay at ss_cold with its load. The conversions bench prints each buffer's delay (the table's figures are from the CI run at ss_cold), and at tt and ff_hot the buffers are faster, so the groups arrive earlier than their bounds.

| Group | Bound at the slow corner (ss, 1.60 V, 100 C) | Bridge and d_cosim delay | Output buffer, measured at ss_cold |
|---|---|---|---|
| Array controls (UP1, DN1, UP2, DN2) | 2.30 ns after the falling edge, 2.45 ns after the rising edge for the stage-2 release | 2.11 + 0.2 ns | 0.134 ns |
| Comparator clocks | 1.05 ns after the rising edge | 0.67 + 0.2 ns | 0.160 ns |
| Other phases (TOP1, TRK1, AMP, TOP2, TRK2) | 2.45 ns | 2.02 + 0.2 ns | 0.231 ns |
| DOUT, DVALID | 2.45 ns after the rising edge | 2.25 + 0.2 ns | none, logic levels at the pins |
| Comparator decisions into the logic | input delay of 3.35 ns (1.05 ns clock and 2.3 ns decision) | the real comparators |

Each array therefore has 5 + 1.05 − 2.45 = 3.6 ns from its switching to the next comparator clock in the co-simulation. The flow bench measures the same window on the routed logic, from the latest array control to the earliest comparator clock at its slow and fast corners, and the row flow_array_window holds it to at least 3.6 ns. The row comp1_decision_time holds the comparator to the 2.3 ns that the logic's input delay allows it.

## Stage-1 decision budget

The comparator sees the input through the array's attenuation, and every error that it makes must stay inside the ±50 mV that the residue amplifier's swing leaves. The amplifier's input pair is held off the summing nodes until amplify, so the attenuation is 0.725 (decision bench, tt). Each term below is referred to the converter input.

| Term | Plan | Measured | Run |
|---|---|---|---|
| Comparator offset, 3σ over the attenuation | 21 mV | 13.0 mV (3.14 mV σ) | comparator_offset, 30 samples at tt |
| Comparator hysteresis over the attenuation | 2 mV | 0.3 mV (0.20 mV, the bench's step) | comparator_offset, every corner |
| Residue amplifier offset, 3σ of its output error at zero residue over the gain of 4 | 8 mV | 8.5 mV (2.06 mV σ at the input, times the bench's noise gain of 5.50) | amp_offset, 30 samples at tt |
| Kickback left by earlier decisions, DAC settling and reference bounce through the package, ahead of each decision | 12 mV | 2.5 mV (the reference span moves by 0.015 mV) | decision, tt |
| Comparator noise, 4σ over the attenuation | 4 mV | 5.7 mV (1.03 mV σ at 85 C) | noise, tt, 85 C |
| Sum | 47 mV | 30.0 mV | |

The measured figures come from the signoff run described under Results (commit 460cf31), on the schematic blocks with the extracted array. The amplifier's term is taken at its output, where the error reaches stage 2. amp_offset refers that error to the amplifier's input pins through the noise gain that a known 4 mV step at the pins gives (5.50 at tt), so the offset's own 2.06 mV σ already holds the part that the pair's gate charge adds in amplify. That offset misses its own 1.5 mV row (signoff/pending), and the budget still closes with 20 mV to spare because the comparator now sees 0.725 of the input instead of the 0.585 that the plan assumed.

The decision bench reads the summing nodes 100 ps ahead of each comparator edge. As its clock rises, the comparator moves the two nodes by a fraction of their difference (1.8 % toward each other at ff_hot, 0.3 % or less at tt and ss_cold), which cannot change the sign that it sees, and that kick is printed apart. At ss_cold and ff_hot the attenuation is 0.735 and 0.714, and the bench reads 2.06 and 2.75 mV (decision, with the controls at the logic's bounds and the package in place).

## Results

Every figure in the tables below comes from the signoff run of .ci/run on a clean clone of commit 460cf31, with an empty HOME, on 8 cores, and the tables were generated from that run's values.csv by doc/datasheet_table.py. The sources are these:

- Schematic: the block's hand-written SPICE, with junction areas and estimated wire loads.
- Schematic blocks with the extracted array: the benches that load cdac1_array simulate Magic's capacitance extraction of the drawn array, and every other block is its schematic.
- Transistors in the package: the whole converter (spice/mikshape.sp) with every analog block, the extracted array, the output buffers and the control logic co-simulated in Icarus with the interface delays above, in the package and board of Environment.
- Model: model/mikshape_model.py with the parameters that the model bench measured at the same corner in the same run.
- The logic rows come from the RTL in Icarus, and the flow rows from the routed logic at the flow's slow and fast corners.

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.71 V, −40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). The noise bench runs at 85 C at every corner. A row marked "one run, no corner" is computed once, and the flow times its own slow and fast corners.

| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Source |
|---|---|---|---|---|---|---|
| amp_dc_gain | at least 66 dB | 79.82 | 78.51 | 77.15 | 11.15 | schematic blocks, extracted array |
| amp_phase_margin | at least 60 deg | 79.7 | 78.28 | 80.05 | 18.28 | schematic blocks, extracted array |
| amp_cm_phase_margin | at least 60 deg | 75.83 | 73.42 | 76.64 | 13.42 | schematic blocks, extracted array |
| amp_settling | at most 0.5 % | 0.07518 | 0.09832 | 0.1159 | 0.3841 | schematic blocks, extracted array |
| comp1_offset_sigma | at most 8 mV | 3.141 (sigma of 30 samples) |  |  | 4.859 | schematic |
| conversions_typical | at most 3 LSB | 1 |  |  | 2 | transistors in the package, extracted array, co-simulated logic |
| conversions_corners | at most 5 LSB | 1 | 3 | 0 | 2 | transistors in the package, extracted array, co-simulated logic |
| power | at most 4.5 mW | 0.4904 |  |  | 4.01 | transistors in the package, extracted array, co-simulated logic |
| model_agreement | at most 1 LSB | 0.5 | 0.3536 | 0 | 0.5 | transistors in the package, extracted array, co-simulated logic |
| input_noise | at most 0.6 mV | 0.4239 | 0.4022 | 0.4535 | 0.1465 | schematic blocks, extracted array |
| bias_startup | at most 5 us | 0.032 | 0.1 | 0 | 4.9 | schematic |
| model_sndr_typical | at least 56 dB | 57.28 |  |  | 1.285 | model, from block runs on schematic blocks with the extracted array |
| model_sndr_corners | at least 53 dB | 57.28 | 57.63 | 56.83 | 3.833 | model, from block runs on schematic blocks with the extracted array |
| model_sfdr_inband | at least 62 dB | 77.27 | 76.2 | 75.45 | 13.45 | model, from block runs on schematic blocks with the extracted array |
| dwa_gain | at least 8 dB | 13.45 | 12.33 | 14.21 | 4.328 | model, from block runs on schematic blocks with the extracted array |
| model_sndr_inband | at least 66 dB | 66.86 | 67.25 | 66.35 | 0.354 (stretch) | model, from block runs on schematic blocks with the extracted array |
| dwa_gain_stretch | at least 12 dB | 13.45 | 12.33 | 14.21 | 0.328 (stretch) | model, from block runs on schematic blocks with the extracted array |
| logic_mismatches | at most 0 | 0 (one run, no corner) |  |  | 0 | RTL in Icarus against the model |
| logic_conversions_checked | at least 3000 | 3403 (one run, no corner) |  |  | 403 | RTL in Icarus against the model |
| logic_reset_unknowns | at most 0 | 0 (one run, no corner) |  |  | 0 | RTL in Icarus against the model |
| flow_violations | at most 0 | 0 (one run, no corner) |  |  | 0 | routed logic (OpenROAD, sky130hd) |
| flow_setup_slack | at least 0 ns | 0.0576 (one run, no corner) |  |  | 0.0576 | routed logic (OpenROAD, sky130hd) |
| flow_hold_slack | at least 0 ns | 0.1376 (one run, no corner) |  |  | 0.1376 | routed logic (OpenROAD, sky130hd) |


The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Source |
|---|---|---|---|---|---|---|
| dc_code_error | at most 3 LSB | 0 |  |  | 3 | transistors in the package, extracted array, co-simulated logic |
| amp_output_cm | 0.89 to 0.91 V | 0.9008 | 0.9007 | 0.9019 | 0.008127 | schematic blocks, extracted array |
| comp1_hysteresis | at most 1 mV | 0.2 | 0.1998 | 0.2 | 0.8 | schematic |
| sample_boost_stress | at most 1.9 V | 1.816 | 1.739 | 1.897 | 0.00324 | schematic |
| amp_offset_sigma | at most 1.5 mV | 2.063 (sigma of 30 samples) |  |  | -0.5626, not met | schematic blocks, extracted array |
| aperture_delay | at most 0.75 ns | 0.1659 | 0.5835 | 0.06735 | 0.1665 | schematic blocks, extracted array, in the package |
| reference_span | at most 0.98 mV | 0.1343 | 0.05287 | 0.1494 | 0.8306 | transistors in the package, extracted array, co-simulated logic |
| aperture_fit | at most 0.1 ns | 0.078 | 0.0965 | 0.0234 | 0.0035 | transistors in the package, extracted array, co-simulated logic |
| decision_error | at most 8 mV | 2.458 | 2.06 | 2.75 | 5.25 | schematic blocks, extracted array, in the package |
| comp1_decision_time | at most 2.3 ns | 0.5518 | 0.7738 | 0.4377 | 1.526 | schematic |
| flow_array_window | at least 3.6 ns | 3.647 (one run, no corner) |  |  | 0.0469 | routed logic (OpenROAD, sky130hd) |

amp_offset_sigma misses its own 1.5 mV row (2.063 mV), and doc/design_notes.rst records the three fixes that were tried and why no size of the input pair reaches it. The stage-1 decision budget above still closes at 30.0 of the 50 mV that the redundancy absorbs, and the model draws the measured offset. aperture_fit holds with 3.5 ps to spare at ss_cold, and the design notes say what most likely sets it. model_sndr_inband and dwa_gain_stretch are stretch rows and gate nothing.

The top level also printed, without a row, the largest voltage across any sample_boost transistor with the package in place: 1.841, 1.755 and 1.921 V at tt, ss_cold and ff_hot (TRK to VSS), 24 mV over the block bench's 1.897 V at ff_hot because TRK comes from a buffer on VSSD, which bounces against VSS. The logic supply at the die stayed within 1.784 to 1.835 V at tt.

The run also signed off the drawn array (signoff/cdac1_array.toml): DRC clean in KLayout's and Magic's rules, LVS matched by netgen, and the array's own step row met at every corner. Four planted faults were caught: a start-up device left out of bias_gen (bias_startup prints no figure at every corner), an input-pair tail at a quarter of its size (model_sndr_typical falls to 42.2 dB), a layout slip in the array script (LVS), and a pointer memory that restarts from conversion i − 1 (the logic bench reports 2401 mismatches).

## Curves

![Output spectrum](model_spectrum.png)

The model's output spectrum for an in-band tone at bin 1365 of 4096, every error present, at the draw with the worst in-band SFDR of 200, with DWA on (77.3 dB) and with DWA off (65.0 dB, a different draw). The parameters are those of the model bench at tt in the run above, and the plot was made by model/plot_model.py from them.

![In-band SFDR against input frequency](model_sfdr_frequency.png)

The worst in-band SFDR of the same 200 draws against the input frequency across the band, with DWA on and off (model, tt). With DWA off the unit mismatch puts its spurs inside the band for tones between about 0.318 and 0.349 fs, where the worst draw reads 64 to 65 dB, and DWA on holds it above 76.7 dB there.

![Residue settling](residue_settling.png)

The amplified residue through the first three amplify phases of amp_settle at tt (schematic blocks with the extracted array), for residues of +0.6, −0.6 and +0.06 V. Stage 2 samples 100 ns after the start of amplify. The plot was made by doc/plot_settling.py on the previous release and was not redrawn after the cascode bias diode was widened (amp_settle at tt moved from 0.0741 to 0.0752 %), and the bench's two later phases at ±0.7 V are not shown.

![First-stage array layout](cdac1_array_layout.png)

The drawn first-stage array, 56.80 × 52.40 µm, with its 8 + 8 input units and 2 + 2 Cf units in common centroid inside a ring of dummy units.

## Power

| Part | Power at tt | Source |
|---|---|---|
| Analog core, from VDD and the three references on the board over the 8 tone conversions | 0.490 mW | transistors in the package (conversions, tt) |
| Control logic at 100 MHz with the flow's default activity | 0.868 mW | flow's power report at the typical Liberty corner |
| In all | 1.36 mW | |

The power row of the specification (at most 4.5 mW) judges the transistors. The logic's figure comes from the flow's power report with default switching activity, not from a simulation of its real activity.

## The even mode

With DWA_MODE high the first stage shapes its mismatch by 1 + z⁻² with its notch at fs/4. The model's tests show the notch at fs/4 for a 1 % unit error, and the logic bench checks the RTL against the model in both modes. On transistors, 8 codes of a −1 dBFS tone at 31fs/128 at tt lie within 1 LSB of the ideal codes, and the model with the even rule agrees with them to 0.5 LSB rms (make even-tone, doc/corner_runs.rst). Eight codes show that the converter works with backward pointer steps, not the notch itself.

