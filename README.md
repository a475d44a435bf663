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

You need `signoff` (the project's sign-off command), ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, KLayout with its Python module, GNU make and Python 3 with NumPy. `make test` installs pytest itself. Two commands do the whole set-up and run:

```
make tone    # draws the array, builds the control logic and converts the -1 dBFS tone at 3fs/8 at tt, printing its codes
make test    # the measurement tests and the directed logic test
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: amp_dc, amp_loop, amp_settle, amp_offset, comparator_offset, noise, bias_startup, sample_boost, aperture, conversions, dc_codes). `make layout` writes the array's GDS to build/layout/. `make signoff` runs `signoff run` on signoff/cdac1_array.toml and signoff/mikshape.toml. The last line of each is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two longer runs stay outside CI: `make crossings` runs each block's shortest bench at the crossing corners of crossings/, and `make conversions-mismatch` converts the tone at tt on five fixed-seed mismatch samples. doc/corner_runs.rst records what they gave.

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

### The drawn array

![cdac1_array](doc/cdac1_array_layout.png)

layout/cdac1_array.py draws the array with klayout.db (56.80 × 52.40 µm). The positive units sit in one row and the negative units in a mirrored row, ten a row as U U U U Cf Cf U U U U inside a ring of dummy units, so that each Cf unit has the neighbours of an input unit and the centroid of every group lies on the row's centre. The switches sit in the channel between the rows, the Cf switches at the middle of the outer edges and the top-plate switches at the right-hand corners. The gate lines run in a band in the middle of the channel, at least 8 µm from the top plates and under a VSS sheet, because a switching line that couples to one summing node injects charge on every decision. In the extraction no switching gate line couples to a top plate, TOPP to CFP is 1.10 fF (0.55 fF a unit, as for every input unit) and TOPP to OUTP is zero. signoff/cdac1_array.toml signs the drawing off with DRC in KLayout's and Magic's rules, LVS by netgen, capacitance-only extraction and the array's own step bench, and every bench of signoff/mikshape.toml that loads the array simulates the extraction.

## Results

Every figure in the tables comes from the signoff run of .ci/run on a clean clone of commit d32ea80, with an empty HOME and shared/ beside it, on 8 cores. That commit holds the design as released here, and the later commits change only the documentation and the comments of two benches. The analog blocks are their schematics and the first-stage array is its Magic extraction in every bench that loads it (signoff's table calls such rows met on the schematic, and each run's cells.spice says that the array was extracted by Magic). The noise bench runs at 85 C at every corner.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| amp_dc_gain | at least 66 dB | 79.99 | 76.26 | 80.08 | dB |
| amp_phase_margin | at least 60 deg | 80.15 | 78.61 | 80.50 | deg |
| amp_cm_phase_margin | at least 60 deg | 75.95 | 73.71 | 76.65 | deg |
| amp_settling | at most 0.5 % | 0.0741 | 0.0602 | 0.0848 | % |
| comp1_offset_sigma | at most 8 mV | 3.141 (sigma of 30 samples) | | | mV |
| conversions_typical | at most 3 LSB | 1 |  |  | LSB |
| conversions_corners | at most 5 LSB | 1 | 3 | 1 | LSB |
| power | at most 4.5 mW | 0.474 |  |  | mW |
| input_noise | at most 0.6 mV | 0.425 | 0.402 | 0.454 | mV |
| bias_startup | at most 5 us | 0.032 | 0.1 | 0 | us |
| model_agreement, model_sndr_typical, model_sndr_corners, model_sfdr_inband, dwa_gain | | error model not built | | | |
| logic_mismatches, logic_conversions_checked, logic_reset_unknowns | | logic bench not built | | | |
| flow_violations, flow_setup_slack, flow_hold_slack | | flow not built | | | |

| Project row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| dc_code_error | at most 3 LSB | 0 |  |  | LSB |
| amp_output_cm | 0.89 to 0.91 V | 0.901 | 0.901 | 0.902 | V |
| comp1_hysteresis | at most 1 mV | 0.2 | 0.2 | 0.2 | mV |
| sample_boost_stress | at most 1.95 V | 1.869 | 1.907 | 1.942 | V |
| amp_offset_sigma | at most 1.5 mV | 2.064 (sigma of 30 samples), not met | | | mV |
| decision_error | at most 8 mV | 2.410 | 2.123 | 2.709 | mV |
| aperture_delay | at most 0.75 ns | 0.165 | 0.587 | 0.0668 | ns |

signoff/cdac1_array.toml ended SIGNOFF PASS in the same run: DRC clean in KLayout's and Magic's rules, LVS matched, array_steps 0.050, 0.042 and 0.059 % at tt, ss_cold and ff_hot against 0.1 %, and the planted layout fault caught by LVS. signoff/mikshape.toml ended SIGNOFF OPEN. Every row of the specification that is built met its limit at every corner, and the planted start-up fault was caught at every corner. What failed is listed in signoff/pending: amp_offset_sigma, whose three recorded attempts are in doc/design_notes.rst, and the model, logic-bench and flow rows, which have no bench yet.

The whole CI run took 42 min 16 s of wall time. The aperture and decision benches take about 10 min each a corner, which keeps the run above the 30 minutes that CI aims at.

## Repository

| Folder | Holds |
|---|---|
| spice/ | One block a file (sample_boost, cdac1_array, cdac1_drivers, comparator, residue_amp, bias_gen, cdac2_array), the analog core mikshape_core and the top level mikshape |
| layout/ | The klayout.db script that draws cdac1_array, and the script that plots it |
| rtl/ | The control logic, one module a file (mikshape_ctrl and its sequencer, DWA, stage-2 SAR and output code) |
| tb/ | ngspice benches, the conversions bench script and the directed logic testbench |
| model/ | Measurement code that the conversions bench uses |
| signoff/ | The locked limits, the two configurations and the pending list |
| crossings/ | Configurations of the crossing corners for `make crossings`, kept out of CI |
| tests/ | pytest tests, the inputs that the project writes in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Design review, design notes, the corner and mismatch runs, and the layout plot |
