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

Full scale is 2 Vpp differential between the bench references VREFP = 1.4 V and VREFN = 0.4 V around VCM = 0.9 V. The supply is 1.71 to 1.89 V over −40 to 85 °C. Every analog block is hand-written SPICE on the PDK's devices, the first-stage array is drawn by a klayout.db script and simulated from its extraction, and the control logic runs inside ngspice through d_cosim and Icarus. The whole converter is simulated in its package, with the logic on its own supply pads and every control line driven by the kit's standard-cell buffer.

## What you need

| Tool | Version used | Note |
|---|---|---|
| signoff | 1.6c | The project's sign-off command, installed on the machines that run it (`signoff help`). The project needs it for `make signoff` and CI, and only its last line SIGNOFF PASS is a sign-off |
| SKY130 PDK | sky130A | Set PDK_ROOT to the folder that holds it and PDK to sky130A |
| ngspice | 45, with d_cosim | one thread a run |
| Icarus Verilog | 13.0 | |
| Magic, netgen | 8.3.629, 1.5.321 | extraction and LVS of the drawn array |
| KLayout | 0.30.8, with its Python module | draws the array and runs DRC |
| OpenROAD-flow-scripts | OpenROAD 26Q2, Yosys 0.69 | set FLOW_HOME to its flow folder |
| Python | 3.11 with NumPy 2 | `make test` installs pytest itself |
| GNU make | 4.4 | |

.ci/run installs what Debian packages (ngspice, Icarus, Magic, netgen, KLayout, Yosys) where the machine lacks it, and stops with a message where signoff, OpenROAD, PDK_ROOT, PDK or FLOW_HOME is missing.

## Quick start

Two commands do the whole set-up and run:

```
make tone    # builds the logic, draws the array, copies the kit's cells and converts the -1 dBFS tone at 3fs/8 at tt
make test    # the model's, the measurements' and the logic's tests, and the directed logic test
```

`make help` lists every target. `make BENCH CORNER=ss_cold` runs one bench at one corner into build/runs/BENCH.CORNER, so a run at another corner, or at a mistyped one, leaves every earlier run in place. `make signoff` runs `signoff run` on every configuration in signoff/. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | Time on 8 cores |
|---|---|
| make tone | about 25 min (18 to 28 min of ngspice at tt) |
| make test | under 1 min after the build |
| make amp_dc, amp_loop, amp_settle, bias_startup, sample_boost | 1 to 3 min a corner |
| make noise, aperture, decision | 3 to 8 min a corner |
| make model | 7 to 8 min of CPU a corner, longer beside other runs |
| make conversions, dc_codes | 18 to 30 min a corner |
| make signoff (and .ci/run) | about 25 min |
| make crossings | about 32 min with 6 jobs |

Three longer runs stay outside CI: `make crossings` runs each block's shortest bench at the crossing corners of crossings/, `make conversions-mismatch` converts the tone at tt on five fixed-seed mismatch samples, and `make even-tone` converts a tone near fs/4 at tt with DWA_MODE high. doc/corner_runs.rst records what they gave. The datasheet's plots are made by `python3 model/plot_model.py PARAMETERS.json` (from the parameters that the model bench writes beside its run), `python3 doc/plot_settling.py` and `python3 layout/plot_layout.py`, which need matplotlib and KLayout's Python module, and its tables by `python3 doc/datasheet_table.py` from a run's values.csv.

## Main figures

| Figure | Value | Source |
|---|---|---|
| Largest code error, 8 codes of a −1 dBFS tone at 3fs/8 | 1 LSB at tt, 3 LSB at ss_cold, 0 LSB at ff_hot | transistors in the package |
| Model against transistors on the same codes | 0.5 LSB rms at worst (tt) | model from block runs, transistors |
| SNDR, worst of 200 mismatch draws | 57.3 dB at tt, 56.8 dB at ff_hot | model |
| In-band SFDR (fs/3 ± fs/32), worst of 200 draws | 75.5 dB at ff_hot, the worst corner | model |
| Input-referred noise at 85 C | 0.454 mV rms at ff_hot, the worst corner | .noise estimate |
| Power, transistors | 0.490 mW at tt, and 0.87 mW for the logic | transistors in the package; flow's power report |
| Open row | amp_offset_sigma, 2.06 mV σ against 1.5 mV (signoff/pending) | schematic amplifier |

Every figure comes from the signoff run of .ci/run on a clean clone of commit 460cf31, which took 24 min 26 s of wall time on 8 cores, under the 30 minutes that CI aims at. A second clean-clone run on commit dc8d051, whose changes after 460cf31 are records and one shared function of the model bench, gave the same values.csv in 23 min 11 s. The top level sets that length: its ngspice run took 17.1 to 17.3 min a corner for the tone (18.1 to 19.9 min of CPU, printed by the conversions bench) and 14.4 min for dc_codes, against 29 to 32 min a corner in the release. doc/datasheet.md holds the ports, the timing, the environment that the figures assume and every row with its source.

## Design

The analog blocks are one subcircuit a file in spice/, and spice/mikshape_core.sp joins them with their wire loads and the reference and supply decoupling. The top level spice/mikshape.sp adds the co-simulated control logic, its output buffers and the logic supply's decoupling, and the benches that need the whole analog chain (amp_settle, noise, aperture, decision) instantiate the core. tb/package.sp is the package and board that the top level and the decision bench see: 2 nH and 0.2 Ω of bond wire and 0.5 pF of pad on each supply and reference pin, and board drivers of 1 Ω behind the references. The logic's own supply charge is drawn from VDDD in the conversions bench, because the co-simulated logic draws none. It comes from the flow bench's power report, 0.868 mW at tt and 100 MHz with default activity, which is 0.868 mW × 10 ns / 1.8 V = 4.82 pC a cycle. The bench draws all of it on each rising clock edge as a 1 ns triangle, the worst case for VDDD.

| Block | File | Notes |
|---|---|---|
| sample_boost | spice/sample_boost.sp | Bootstrapped gate, one per side, with a gate drive near 0.95 VDD. On its own bench, with TRK an ideal pulse on VSS, every transistor stays 50 mV under the 1.95 V operating limit that the PDK documentation gives for its 1.8 V devices (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET and 1.8V PMOS FET): 1.897 V at ff_hot, the worst of the three corners (sample_boost_stress, schematic, CI run of 460cf31). In the package TRK comes from a buffer on VDDD and puts 1.921 V across XMIN1 (TRK to VSS) at ff_hot, 29 mV under that limit (conversions bench of the same run, transistors in the package) |
| cdac1_array | spice/cdac1_array.sp, layout/cdac1_array.py | The drawn core: 8 + 8 units and 2 + 2 Cf units of cap_mim_m3_1 3 × 3 µm, their bottom-plate switches, the top-plate and Cf switches |
| cdac1_drivers | spice/cdac1_drivers.sp | The array's switch drivers, a schematic leaf |
| comparator | spice/comparator.sp | StrongARM with an SR latch, used by both stages |
| residue_amp | spice/residue_amp.sp | Folded cascode with switched-capacitor CMFB. Its input pair is joined to the summing nodes only in amplify |
| bias_gen | spice/bias_gen.sp | Constant-gm reference on res_high_po with a start-up branch |
| cdac2_array | spice/cdac2_array.sp | 128 + 128 units of cap_mim_m3_1 1.5 × 1.5 µm in binary groups, each unit its own instance |
| mikshape_ctrl | rtl/*.sv | Sequencer, DWA pointer memory and selection (odd and even types), stage-2 SAR register and output code, co-simulated in ngspice and routed by flow/flow.py |

### Stage-1 decision budget

The comparator sees the input through the array's attenuation (0.725 at tt in the decision bench of the CI run, schematic blocks with the extracted array), and every error that it makes must stay inside the ±50 mV that the residue amplifier's swing leaves. The datasheet gives the budget term by term with the runs that measured each term. The amplifier's offset misses its own 1.5 mV row (signoff/pending), and the budget still closes with about 20 mV to spare.

### Error model

model/mikshape_model.py is the error and noise model. It follows the VCM-based charge equations of both stages with bottom-plate sampling, the logic's DWA pointer rule (both types, DWA on and off), comparator offset and noise, the residue gain error, the amplifier's offset, sampling kT/C and the rest of the input-referred noise, and the aperture delay, and gives DOUT = clamp(128·D1 + D2 − 64, 0, 1023). Its spectra are coherent 4096-point FFTs with a rectangular window (the bins and band edges are stated in the module). The model bench (tb/model_bench.py) measures every parameter at its corner from its own simulations: the stage-1 unit sigma from 200 mismatched copies of the unit as the extracted array draws it and the stage-2 unit sigma likewise from its schematic, the comparator offset from 30 mismatched copies in one deck, the amplifier offset from 10 mismatched copies in their feedback network, the residue gain error from amp_settle, the noise from the noise bench's .noise estimates and the aperture delay from the aperture bench. It then converts 200 fixed-seed mismatch draws with DWA on, and the same first-stage draws with DWA on and off for the DWA gain.

The conversions bench holds the model against the transistors on its own 8 codes. It runs the settling, noise, aperture and unit-capacitor decks beside the top level and builds the model's parameters from them exactly as the model bench does, so model_agreement takes nothing from the run that it judges. As a cross-check it fits the sampling instant to the values that the top plates hold before the first decision of every conversion, and the row aperture_fit holds that fit within 0.1 ns of the aperture bench.

### Control logic and its interface

The logic is five SystemVerilog modules under rtl/. It keeps only the positive DWA pointer of the last three conversions and starts each negative pointer at its negative modulo 7, so a decision that reaches the two pointers differently spoils only its own conversion. tb/logic.py runs the self-checking logic bench in Icarus: over 3403 conversions of random decisions, DC inputs, the tone and RST_N, DWA_EN and DWA_MODE changed at each of the 20 cycle positions, it compares every step's unit selection, the pointers, D1, D2 and DOUT with the model's pointer rule and code, and its reset test scans every output for X and Z after reset.

flow/flow.py runs the logic through the stock OpenROAD flow on sky130hd and times it in one OpenSTA session per corner (slow ss_100C_1v60, fast ff_n40C_1v95, 5 % derate). flow/constraint.sdc bounds each group of outputs after the edge that launches it. In the co-simulation each group reaches the analog core's pins at the same bound at ss_cold, after d_cosim's own 0.2 ns and the output buffer's delay. The datasheet's timing table gives the bounds and delays.

The arrays then have 5 + 1.05 − 2.45 = 3.6 ns from their switching to the next comparator clock. The flow bench checks that the routed logic never leaves less (flow_array_window), and comp1_decision_time holds the comparator to the 2.3 ns that the input delay allows it.

### The drawn array

![cdac1_array](doc/cdac1_array_layout.png)

layout/cdac1_array.py draws the array with klayout.db (56.80 × 52.40 µm). The positive units sit in one row and the negative units in a mirrored row, ten a row as U U U U Cf Cf U U U U inside a ring of dummy units, so that each Cf unit has the neighbours of an input unit. The switches sit in the channel between the rows, the Cf switches at the middle of the outer edges and the top-plate switches at the right-hand corners. The gate lines run in a band in the middle of the channel, at least 8 µm from the top plates and under a VSS sheet, because a switching line that couples to one summing node injects charge on every decision. In the extraction TOPP to CFP is 1.10 fF (0.55 fF a unit, as for every input unit) and TOPP to OUTP is zero. Three switching lines do couple to the top plates, equally on both sides: TOP_B by 0.138 fF, TOP_D by 0.091 fF and GB by 0.024 fF (Magic's extraction through `signoff extract` on this layout). The top-plate bar runs past column 9 to its exit, which gives the DWA pair beside it more fringe than the others, and the seven DWA units' centroid does not lie on the row's centre. Both wait for the array's next placement (design review, R5-11). signoff/cdac1_array.toml signs the drawing off with DRC in KLayout's and Magic's rules, LVS by netgen, capacitance-only extraction and the array's own step bench, and every bench of signoff/mikshape.toml that loads the array simulates the extraction.

## Repository

| Folder | Holds |
|---|---|
| spice/ | One block a file (sample_boost, cdac1_array, cdac1_drivers, comparator, residue_amp, bias_gen, cdac2_array), the analog core mikshape_core and the top level mikshape |
| layout/ | The klayout.db script that draws cdac1_array, and the script that plots it |
| rtl/ | The control logic, one module a file (mikshape_ctrl and its sequencer, DWA, stage-2 SAR and output code) |
| tb/ | ngspice benches, the package model, the conversions and model bench scripts with their shared ngspice runner, the logic bench and the directed logic testbench |
| model/ | The error and noise model (mikshape_model.py), its plot script and the measurement code that the benches use |
| flow/ | The stock OpenROAD-flow-scripts configuration for sky130hd, the SDC with the interface bounds and the script that runs and reads the flow |
| runs/ | The configuration of the even-mode run, kept out of CI |
| signoff/ | The locked limits of every block, the configurations and the pending list |
| crossings/ | Configurations of the crossing corners for `make crossings`, kept out of CI |
| tests/ | pytest tests, the inputs that the project writes in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design notes, the corner and mismatch runs, the plots and their scripts |
