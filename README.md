# mikshape

mikshape is a 10-bit, 5 MS/s SAR-assisted pipeline ADC in SKY130 for the low-IF path of a narrowband receiver, whose channel lies near fs/3. A 3-bit first stage samples the input on a 7-unit thermometer capacitor array, decides three bits with a StrongARM comparator and hands its residue to a folded-cascode amplifier with a gain of 4. An 8-bit binary SAR digitises the amplified residue, and one bit of redundancy absorbs first-stage decision errors of up to ±50 mV.

The first stage picks its units by band-pass data-weighted averaging. Two pointers walk the seven units, and conversion i starts from the pointer pair that conversion i − 3 left, so the mismatch of the units is shaped by 1 − z⁻³ and leaves a notch at fs/3.

```
 VINP/VINN ──► sample_boost ─► cdac1_array (8+8 units, 2+2 Cf units) ─► residue_amp (x4) ─► cdac2_array (128+128 units)
                                   │ top plates                             ▲  SC CMFB          │ top plates
                                   ▼                                        │ bias_gen          ▼
                               comparator ──► mikshape_ctrl (SystemVerilog, co-simulated) ◄── comparator
                                                  │ DWA pointers, SAR sequencing, output code
 CLK, RST_N, DWA_EN ──────────────────────────────┘──► DOUT[9:0], DVALID
```

Full scale is 2 Vpp differential between the bench references VREFP = 1.4 V and VREFN = 0.4 V around VCM = 0.9 V. The supply is 1.71 to 1.89 V over −40 to 85 °C. Every analog block is hand-written SPICE on the PDK's devices, and the control logic runs inside ngspice through d_cosim and Icarus.

## Quick start

You need `signoff` (the project's sign-off command), ngspice 45 with d_cosim, Icarus Verilog 13, GNU make and Python 3 with NumPy. `make test` installs pytest itself. Two commands do the whole set-up and run:

```
make tone    # builds the control logic and converts the -1 dBFS tone at 3fs/8 at tt, printing its codes
make test    # the measurement tests and the directed logic test
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: amp_dc, amp_loop, amp_settle, comparator_offset, noise, bias_startup, sample_boost, conversions, dc_codes). `make signoff` runs `signoff run signoff/mikshape.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V analog supply (1.71 to 1.89 V) and ground |
| VINP, VINN | input | Differential input, 2 Vpp differential full scale, common mode 0.9 V |
| VREFP, VREFN, VCM | input | References of 1.4 V, 0.4 V and 0.9 V, decoupled on chip by 11 pF each |
| CLK | input | 100 MHz master clock, 20 cycles a conversion |
| RST_N | input | Synchronous reset, active low, clears every register; hold it low for at least one full clock |
| DWA_EN | input | Sampled at each stage-1 sampling edge; 1 selects band-pass DWA, 0 starts every conversion from the reset pointer pair |
| DOUT[9:0] | output | Offset-binary code, 512 at zero input, clamped at 0 and 1023 |
| DVALID | output | High for one cycle with each new code; the first comes 23 cycles after the first sampling edge after reset |

The code is DOUT = clamp(128·D1 + D2 − 64, 0, 1023), where D1 is the number of first-stage units on VREFP and D2 the stage-2 word.

## Results

Every figure below comes from the `signoff run` of .ci/run on a clean clone of the final commit, on the schematic netlists (no block is drawn yet), and each agrees with the `signoff sim` runs made while designing. Where three figures are given they are tt, ss_cold and ff_hot. The noise bench runs at 85 C at every corner.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| amp_dc_gain | at least 66 dB | 77.5, 75.4, 77.0 dB | all | met |
| amp_phase_margin | at least 60 deg | 82.9, 84.0, 82.5 deg | all | met |
| amp_cm_phase_margin | at least 60 deg | 78.4, 75.3, 79.4 deg | all | met |
| amp_settling | at most 0.5 % | 0.086, 0.097, 0.119 % | all | met |
| comp1_offset_sigma | at most 8 mV | 3.14 mV over 30 mismatch samples | tt | met |
| conversions_typical | at most 3 LSB | 1 LSB | tt | met |
| conversions_corners | at most 5 LSB | 1, 3, 1 LSB | all | met |
| power | at most 4.5 mW | 0.383 mW | tt | met |
| input_noise | at most 0.6 mV | 1.00, 1.75, 0.67 mV | all, 85 C | not met, see below |
| bias_startup | at most 5 us | 0, 0, 0 us | all | met |
| model_agreement, model_sndr_typical, model_sndr_corners, model_sfdr_inband, dwa_gain | | | | error model not built |
| logic_mismatches, logic_conversions_checked, logic_reset_unknowns | | | | logic bench not built |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | flow not built |
| dc_code_error (project row) | at most 3 LSB | 0 LSB (+0.6 V and -0.3 V give 819 and 358) | tt | met |
| amp_output_cm (project row) | 0.89 to 0.91 V | 0.903, 0.912, 0.892 V | all | not met at ss_cold |

The noise estimate is 0.35 mV at tt without the stage-2 comparator. The comparator's part is taken from .noise at its static evaluation point, where the input pair sits in deep triode, and it overstates a regenerating comparator, so the row stays open until the comparator's noise is estimated better. signoff/pending lists every open row and part with its reason.

The conversions bench at tt took 14 min 35 s of CPU on one thread. The whole CI run (.ci/run on a clean clone, 8 cores) took 24 min of wall time and ended SIGNOFF OPEN, with every failing row listed in signoff/pending.

## Repository

| Folder | Holds |
|---|---|
| spice/ | One block a file: sample_boost, cdac1_array, comparator, residue_amp, bias_gen, cdac2_array, and the top level mikshape |
| rtl/ | The control logic, one module a file (mikshape_ctrl and its sequencer, DWA, stage-2 SAR and output code) |
| tb/ | ngspice benches, the conversions bench script and the directed logic testbench |
| model/ | Measurement code that the conversions bench uses |
| signoff/ | The locked limits, the configuration and the pending list |
| tests/ | pytest tests, with the inputs that the project writes in tests/cases/ |
| doc/ | Design review, design notes |
