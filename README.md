# mikshape

mikshape is a 10-bit, 5 MS/s SAR-assisted pipeline ADC in SKY130 for the low-IF path of a narrowband receiver, whose channel lies near fs/3. A 3-bit first stage samples the input on a 7-unit thermometer capacitor array, decides three bits with a StrongARM comparator and hands its residue to a folded-cascode amplifier with a gain of 4. An 8-bit binary SAR digitises the amplified residue, and one bit of redundancy absorbs first-stage decision errors of up to ±50 mV.

The first stage picks its units by band-pass data-weighted averaging. Two pointers walk the seven units, and conversion i starts from the pointer pair that conversion i − 3 left, so the mismatch of the units is shaped by 1 − z⁻³ and leaves a notch at fs/3. With the DWA_MODE pin high, the even type starts from conversion i − 2 and turns the pointers back every two conversions, which shapes by 1 + z⁻² with a notch at fs/4.

```
 VINP/VINN ──► sample_boost ─► cdac1_array (8+8 units, 2+2 Cf units) ─► residue_amp (x4) ─► cdac2_array (128+128 units)
                                   │ top plates   ▲ cdac1_drivers             ▲  SC CMFB          │ top plates
                                   ▼                                        │ bias_gen          ▼
                               comparator ──► mikshape_ctrl (SystemVerilog, co-simulated) ◄── comparator
                                                  │ DWA pointers, SAR sequencing, output code
 CLK, RST_N, DWA_EN, DWA_MODE ────────────────────┘──► DOUT[9:0], DVALID
```

Full scale is 2 Vpp differential between the bench references VREFP = 1.4 V and VREFN = 0.4 V around VCM = 0.9 V. The supply is 1.71 to 1.89 V over −40 to 85 °C. Every analog block is hand-written SPICE on the PDK's devices, the first-stage array is drawn by a klayout.db script and simulated from its extraction, and the control logic runs inside ngspice through d_cosim and Icarus.

## Quick start

You need `signoff` (the project's sign-off command), ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, KLayout with its Python module, OpenROAD-flow-scripts with OpenROAD and Yosys (FLOW_HOME pointing at its flow folder), GNU make and Python 3 with NumPy. `make test` installs pytest itself. Two commands do the whole set-up and run:

```
make tone    # draws the array, builds the control logic and converts the -1 dBFS tone at 3fs/8 at tt, printing its codes and the model's
make test    # the model's, the measurements' and the logic's tests, and the directed logic test
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: amp_dc, amp_loop, amp_settle, amp_offset, comparator_offset, noise, bias_startup, sample_boost, aperture, decision, conversions, dc_codes, model). `python3 tb/logic.py` runs the logic bench and `python3 flow/flow.py` the flow. `make layout` writes the array's GDS to build/layout/. `make signoff` runs `signoff run` on signoff/cdac1_array.toml and signoff/mikshape.toml. The last line of each is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Three longer runs stay outside CI: `make crossings` runs each block's shortest bench at the crossing corners of crossings/, `make conversions-mismatch` converts the tone at tt on five fixed-seed mismatch samples, and `make even-tone` converts a tone near fs/4 at tt with DWA_MODE high. doc/corner_runs.rst records what they gave. The datasheet's plots are made by `python3 model/plot_model.py PARAMETERS.json` (from the parameters that the model bench writes beside its run), `python3 doc/plot_settling.py` and `python3 layout/plot_layout.py`, which need matplotlib and KLayout's Python module, and its tables by `python3 doc/datasheet_table.py` from a run's values.csv.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V analog supply (1.71 to 1.89 V) and ground |
| VINP, VINN | input | Differential input, 2 Vpp differential full scale, common mode 0.9 V |
| VREFP, VREFN, VCM | input | References of 1.4 V, 0.4 V and 0.9 V, decoupled on chip by 11 pF each |
| CLK | input | 100 MHz master clock, 20 cycles a conversion |
| RST_N | input | Synchronous reset, active low, clears every register; hold it low for at least one full clock |
| DWA_EN | input | Sampled at each stage-1 sampling edge; 1 selects band-pass DWA, 0 starts every conversion from the reset pointer pair |
| DWA_MODE | input | Sampled with DWA_EN; 0 selects the odd type (notch at fs/3), 1 the even type (notch at fs/4) |
| DOUT[9:0] | output | Offset-binary code, 512 at zero input, clamped at 0 and 1023 |
| DVALID | output | High for one cycle with each new code; the first comes 23 cycles after the first sampling edge after reset |

The code is DOUT = clamp(128·D1 + D2 − 64, 0, 1023), where D1 is the number of first-stage units on VREFP and D2 the stage-2 word.

## Design

The analog blocks are one subcircuit a file in spice/, and spice/mikshape_core.sp joins them with their wire loads and the reference decoupling. The top level spice/mikshape.sp adds the co-simulated control logic, and the benches that need the whole analog chain (amp_settle, noise, aperture, decision) instantiate the core.

| Block | File | Notes |
|---|---|---|
| sample_boost | spice/sample_boost.sp | Bootstrapped gate, one per side. Every transistor stays within the 1.95 V operating limit that the PDK documentation gives for its 1.8 V devices (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET and 1.8V PMOS FET) |
| cdac1_array | spice/cdac1_array.sp, layout/cdac1_array.py | The drawn core: 8 + 8 units and 2 + 2 Cf units of cap_mim_m3_1 3 × 3 µm, their bottom-plate switches, the top-plate and Cf switches |
| cdac1_drivers | spice/cdac1_drivers.sp | The array's switch drivers, a schematic leaf |
| comparator | spice/comparator.sp | StrongARM with an SR latch, used by both stages |
| residue_amp | spice/residue_amp.sp | Folded cascode with switched-capacitor CMFB. Its input pair is joined to the summing nodes only in amplify |
| bias_gen | spice/bias_gen.sp | Constant-gm reference on res_high_po with a start-up branch |
| cdac2_array | spice/cdac2_array.sp | 128 + 128 units of cap_mim_m3_1 1.5 × 1.5 µm in binary groups |
| mikshape_ctrl | rtl/*.sv | Sequencer, DWA pointer memory and selection (odd and even types), stage-2 SAR register and output code, co-simulated in ngspice and routed by flow/flow.py |

### Stage-1 decision budget

The comparator sees the input through the array's attenuation, and every error that it makes must stay inside the ±50 mV that the residue amplifier's swing leaves. The amplifier's input pair is held off the summing nodes until amplify, so the attenuation is 0.725 (decision bench, tt). Each term below is referred to the converter input.

| Term | Plan | Measured | Run |
|---|---|---|---|
| Comparator offset, 3σ over the attenuation | 21 mV | 13.0 mV (3.14 mV σ) | comparator_offset, 30 samples at tt |
| Comparator hysteresis over the attenuation | 2 mV | 0.3 mV (0.20 mV, the bench's step) | comparator_offset, every corner |
| Residue amplifier offset, 3σ of its output error at zero residue over the gain of 4 | 8 mV | 8.5 mV (2.06 mV σ at the input, times the bench's noise gain of 5.50) | amp_offset, 30 samples at tt |
| Kickback left by earlier decisions, DAC settling and reference bounce, ahead of each decision | 12 mV | 2.4 mV (the reference span moves by 0.001 mV) | decision, tt |
| Comparator noise, 4σ over the attenuation | 4 mV | 5.7 mV (1.03 mV σ at 85 C) | noise, tt, 85 C |
| Sum | 47 mV | 29.9 mV | |

The measured figures come from the signoff run of .ci/run described under Results, on the schematic blocks with the extracted array. The amplifier's term is taken at its output, where the error reaches stage 2. amp_offset refers that error to the amplifier's input pins through the noise gain that a known 4 mV step at the pins gives (5.50 at tt), so the offset's own 2.06 mV σ already holds the part that the pair's gate charge adds in amplify. That offset misses its own 1.5 mV row (signoff/pending), and the budget still closes with 20 mV to spare because the comparator now sees 0.725 of the input instead of the 0.585 that the plan assumed.

The decision bench reads the summing nodes 100 ps ahead of each comparator edge. As its clock rises, the comparator moves the two nodes by a fraction of their difference (1.8 % toward each other at ff_hot, 0.3 % or less at tt and ss_cold), which cannot change the sign that it sees, and that kick is printed apart. At ss_cold and ff_hot the attenuation is 0.735 and 0.714, and the bench reads 2.1 and 2.7 mV (decision).

### Error model

model/mikshape_model.py is the error and noise model. It follows the VCM-based charge equations of both stages with bottom-plate sampling, the logic's DWA pointer rule (both types, DWA on and off), comparator offset and noise, the residue gain error, the amplifier's offset, sampling kT/C and the rest of the input-referred noise, and the aperture delay, and gives DOUT = clamp(128·D1 + D2 − 64, 0, 1023). Its spectra are coherent 4096-point FFTs with a rectangular window (the bins and band edges are stated in the module). The model bench (tb/model_bench.py) measures every parameter at its corner from its own simulations: the stage-1 unit sigma from 200 mismatched copies of the unit as the extracted array draws it and the stage-2 unit sigma likewise from its schematic, the comparator offset from 30 mismatched copies in one deck, the amplifier offset from 10 mismatched copies in their feedback network, the residue gain error from amp_settle, the noise from the noise bench's .noise estimates and the aperture delay from the aperture bench. It then converts 200 fixed-seed mismatch draws with DWA on, and the same first-stage draws with DWA on and off for the DWA gain.

The conversions bench holds the model against the transistors on its own 8 codes. It fits the sampling instant, the sampling gain and an offset to the sampled values that the top plates hold before the first decision of every conversion in the same run, runs amp_settle beside the top level for the residue gain error, and prints the rms code difference (model_agreement).

### Control logic and its interface

The logic is five SystemVerilog modules under rtl/. It keeps only the positive DWA pointer of the last three conversions and starts each negative pointer at its negative modulo 7, so a decision that reaches the two pointers differently spoils only its own conversion. tb/logic.py runs the self-checking logic bench in Icarus: over 3403 conversions of random decisions, DC inputs, the tone and RST_N, DWA_EN and DWA_MODE changed at each of the 20 cycle positions, it compares every step's unit selection, the pointers, D1, D2 and DOUT with the model's pointer rule and code, and its reset test scans every output for X and Z after reset.

flow/flow.py runs the logic through the stock OpenROAD flow on sky130hd and times it in one OpenSTA session per corner (slow ss_100C_1v60, fast ff_n40C_1v95, 5 % derate). flow/constraint.sdc bounds each group of outputs after the edge that launches it, and the co-simulation in spice/mikshape.sp delays each group by the same bound.

| Group | Bound | Co-simulation delay |
|---|---|---|
| Array controls (up1, dn1, up2, dn2) | 2.30 ns after the falling edge, 2.45 ns after the rising edge (stage-2 release) | 2.45 ns |
| Comparator clocks | 1.05 ns after the rising edge | 1.05 ns |
| top1, trk1, amp, top2, trk2, dout, dvalid | 2.45 ns after their edge | 2.45 ns |
| comp1, comp2 into the logic | input delay of 3.35 ns after the rising edge | the real comparators |

The arrays then have 5 + 1.05 − 2.45 = 3.6 ns from their switching to the next comparator clock. The flow bench checks that the routed logic never leaves less (flow_array_window), and comp1_decision_time holds the comparator to the 2.3 ns that the input delay allows it.

### The drawn array

![cdac1_array](doc/cdac1_array_layout.png)

layout/cdac1_array.py draws the array with klayout.db (56.80 × 52.40 µm). The positive units sit in one row and the negative units in a mirrored row, ten a row as U U U U Cf Cf U U U U inside a ring of dummy units, so that each Cf unit has the neighbours of an input unit and the centroid of every group lies on the row's centre. The switches sit in the channel between the rows, the Cf switches at the middle of the outer edges and the top-plate switches at the right-hand corners. The gate lines run in a band in the middle of the channel, at least 8 µm from the top plates and under a VSS sheet, because a switching line that couples to one summing node injects charge on every decision. In the extraction no switching gate line couples to a top plate, TOPP to CFP is 1.10 fF (0.55 fF a unit, as for every input unit) and TOPP to OUTP is zero. signoff/cdac1_array.toml signs the drawing off with DRC in KLayout's and Magic's rules, LVS by netgen, capacitance-only extraction and the array's own step bench, and every bench of signoff/mikshape.toml that loads the array simulates the extraction.

## Results

Every figure in the tables comes from the signoff run of .ci/run on a clean clone of commit 6303c10, with an empty HOME and shared/ beside it, on 8 cores, and the tables were generated from that run's values.csv by doc/datasheet_table.py. The analog blocks are their schematics and the first-stage array is its Magic extraction in every bench that loads it (signoff's table calls such rows met on the schematic, and each run's cells.spice says that the array was extracted by Magic). The conversions rows run the whole converter with the control logic co-simulated, the model rows come from the error model with the parameters that the model bench measured at the same corner in the same run, and the noise bench runs at 85 C at every corner. doc/datasheet.md gives the same tables with each row's source.

| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Source |
|---|---|---|---|---|---|---|
| amp_dc_gain | at least 66 dB | 79.99 | 76.26 | 80.08 | 10.26 | schematic blocks, extracted array |
| amp_phase_margin | at least 60 deg | 80.15 | 78.61 | 80.5 | 18.61 | schematic blocks, extracted array |
| amp_cm_phase_margin | at least 60 deg | 75.95 | 73.71 | 76.65 | 13.71 | schematic blocks, extracted array |
| amp_settling | at most 0.5 % | 0.07415 | 0.06022 | 0.08476 | 0.4152 | schematic blocks, extracted array |
| comp1_offset_sigma | at most 8 mV | 3.141 (sigma of 30 samples) |  |  | 4.859 | schematic |
| conversions_typical | at most 3 LSB | 1 |  |  | 2 | transistors, extracted array, co-simulated logic |
| conversions_corners | at most 5 LSB | 1 | 3 | 1 | 2 | transistors, extracted array, co-simulated logic |
| power | at most 4.5 mW | 0.474 |  |  | 4.026 | transistors, extracted array, co-simulated logic |
| model_agreement | at most 1 LSB | 0.7071 | 0 | 0.7071 | 0.2929 | transistors, extracted array, co-simulated logic |
| input_noise | at most 0.6 mV | 0.4254 | 0.4024 | 0.4539 | 0.1461 | schematic blocks, extracted array |
| bias_startup | at most 5 us | 0.032 | 0.1 | 0 | 4.9 | schematic |
| model_sndr_typical | at least 56 dB | 57.25 |  |  | 1.252 | model, from block runs on schematic blocks with the extracted array |
| model_sndr_corners | at least 53 dB | 57.25 | 57.63 | 56.81 | 3.815 | model, from block runs on schematic blocks with the extracted array |
| model_sfdr_inband | at least 62 dB | 76.67 | 76.8 | 75.92 | 13.92 | model, from block runs on schematic blocks with the extracted array |
| dwa_gain | at least 8 dB | 13.38 | 12.9 | 14.26 | 4.9 | model, from block runs on schematic blocks with the extracted array |
| model_sndr_inband | at least 66 dB | 67.03 | 67.55 | 66.55 | 0.554 (stretch) | model, from block runs on schematic blocks with the extracted array |
| dwa_gain_stretch | at least 12 dB | 13.38 | 12.9 | 14.26 | 0.9 (stretch) | model, from block runs on schematic blocks with the extracted array |
| logic_mismatches | at most 0 | 0 (one run, no corner) |  |  | 0 | RTL in Icarus against the model |
| logic_conversions_checked | at least 3000 | 3401 (one run, no corner) |  |  | 401 | RTL in Icarus against the model |
| logic_reset_unknowns | at most 0 | 0 (one run, no corner) |  |  | 0 | RTL in Icarus against the model |
| flow_violations | at most 0 | 0 (one run, no corner) |  |  | 0 | routed logic (OpenROAD, sky130hd) |
| flow_setup_slack | at least 0 ns | 0.0576 (one run, no corner) |  |  | 0.0576 | routed logic (OpenROAD, sky130hd) |
| flow_hold_slack | at least 0 ns | 0.1376 (one run, no corner) |  |  | 0.1376 | routed logic (OpenROAD, sky130hd) |


The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Source |
|---|---|---|---|---|---|---|
| dc_code_error | at most 3 LSB | 0 |  |  | 3 | transistors, extracted array, co-simulated logic |
| amp_output_cm | 0.89 to 0.91 V | 0.9008 | 0.9008 | 0.9018 | 0.008163 | schematic blocks, extracted array |
| comp1_hysteresis | at most 1 mV | 0.2 | 0.1998 | 0.2 | 0.8 | schematic |
| sample_boost_stress | at most 1.95 V | 1.869 | 1.907 | 1.942 | 0.00807 | schematic |
| amp_offset_sigma | at most 1.5 mV | 2.064 (sigma of 30 samples) |  |  | -0.5644, not met | schematic blocks, extracted array |
| aperture_delay | at most 0.75 ns | 0.1648 | 0.5865 | 0.06675 | 0.1635 | schematic blocks, extracted array |
| decision_error | at most 8 mV | 2.41 | 2.123 | 2.709 | 5.291 | schematic blocks, extracted array |
| comp1_decision_time | at most 2.3 ns | 0.5518 | 0.7738 | 0.4377 | 1.526 | schematic |
| flow_array_window | at least 3.6 ns | 3.647 (one run, no corner) |  |  | 0.0469 | routed logic (OpenROAD, sky130hd) |

The logic benches' seeds changed after that run (commit 90c27cc), so the logic bench on the released code checks 3403 conversions, with no mismatch and no unknown output after reset, and the planted pointer fault gives it 2401 mismatches (python3 tb/logic.py on that commit). Nothing else changed any figure.

signoff/cdac1_array.toml ended SIGNOFF PASS in the same run: DRC clean in KLayout's and Magic's rules, LVS matched, array_steps 0.050, 0.042 and 0.059 % at tt, ss_cold and ff_hot against 0.1 %, and the planted layout fault caught by LVS. signoff/mikshape.toml ended SIGNOFF OPEN. Every row of the specification met its limit at every corner, and the three planted faults of the configuration were caught: the start-up fault at every corner, the amplifier's tail slip by model_sndr_typical and the pointer restart by logic_mismatches. The only row that failed is amp_offset_sigma, which signoff/pending lists with its best figure, and whose three recorded attempts and sizing analysis are in doc/design_notes.rst.

| Bench | Wall time a corner in the CI run | Note |
|---|---|---|
| conversions | 31 to 32 min | the top level with the logic co-simulated, and amp_settle beside it |
| dc_codes | 29 min | tt only |
| model | 15.5 to 17 min | six block decks, two at a time, then 200 draws; 20 to 22 min of CPU |
| noise | 5.8 to 7.9 min | at 85 C |
| decision | 5.6 to 6.1 min | |
| aperture | 2.7 to 3.0 min | |
| amp_settle | 2.6 to 2.7 min | |
| amp_dc, amp_loop | 1.5 to 1.8 min | |
| amp_offset | 7.5 min for 30 samples | tt only, the 30 samples side by side |
| flow | 11.1 min on 4 cores | one run, no corner |
| logic | 11 s | one run, no corner |

Every ngspice run uses one thread, and the CI run kept more runs going than the 8 cores, so the wall times above run long against a quiet machine (the model bench took 13 min of CPU at tt alone). The whole CI run took 52 min 3 s of wall time, against the 30 minutes that CI aims at. The conversions and dc_codes benches set its length.

## Repository

| Folder | Holds |
|---|---|
| spice/ | One block a file (sample_boost, cdac1_array, cdac1_drivers, comparator, residue_amp, bias_gen, cdac2_array), the analog core mikshape_core and the top level mikshape |
| layout/ | The klayout.db script that draws cdac1_array, and the script that plots it |
| rtl/ | The control logic, one module a file (mikshape_ctrl and its sequencer, DWA, stage-2 SAR and output code) |
| tb/ | ngspice benches, the conversions and model bench scripts, the logic bench and the directed logic testbench |
| model/ | The error and noise model (mikshape_model.py), its plot script and the measurement code that the benches use |
| flow/ | The stock OpenROAD-flow-scripts configuration for sky130hd, the SDC with the interface bounds and the script that runs and reads the flow |
| runs/ | The configuration of the even-mode run, kept out of CI |
| signoff/ | The locked limits, the two configurations and the pending list |
| crossings/ | Configurations of the crossing corners for `make crossings`, kept out of CI |
| tests/ | pytest tests, the inputs that the project writes in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design notes, the corner and mismatch runs, the plots and their scripts |
