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

@@SUMMARY@@

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V analog supply (1.71 to 1.89 V) and ground |
| VINP, VINN | input | Differential input, 2 Vpp differential full scale, common mode 0.9 V ± 50 mV |
| VREFP, VREFN, VCM | input | References of 1.4 V, 0.4 V and 0.9 V from the board, decoupled on chip by 11 pF each |
| CLK | input | 100 MHz master clock, 20 cycles a conversion |
| RST_N | input | Synchronous reset, active low. It clears every register, the pointer memory included; hold it low for at least one full clock |
| DWA_EN | input | Sampled at each stage-1 sampling edge. High selects DWA, low starts every conversion from the reset pointer pair (fixed thermometer order) |
| DWA_MODE | input | Sampled with DWA_EN. Low selects the odd type (1 − z⁻³, notch at fs/3), high the even type (1 + z⁻², notch at fs/4) |
| DOUT[9:0] | output | Offset-binary code, 512 at zero input, clamped at 0 and 1023 |
| DVALID | output | High for one cycle with each code, once a conversion, equal codes included. The first comes 23 cycles after the first sampling edge after reset |

The code is DOUT = clamp(128·D1 + D2 − 64, 0, 1023), where D1 is the number of first-stage units on VREFP and D2 the stage-2 word. An input beyond full scale clamps at 0 or 1023 and recovers in the next conversion.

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

The control logic is routed by the stock OpenROAD flow on sky130hd, and flow/constraint.sdc bounds each group of its outputs after the clock edge that launches it. The co-simulated logic in every top-level run delays each group by the same bound.

| Group | Bound at the slow corner (ss, 1.60 V, 100 C) | Co-simulation delay |
|---|---|---|
| Array controls (UP1, DN1, UP2, DN2) | 2.30 ns after the falling edge, 2.45 ns after the rising edge for the stage-2 release | 2.45 ns |
| Comparator clocks | 1.05 ns after the rising edge | 1.05 ns |
| Other phases (TOP1, TRK1, AMP, TOP2, TRK2) | 2.45 ns | 2.45 ns |
| DOUT, DVALID | 2.45 ns after the rising edge | 2.45 ns |
| Comparator decisions into the logic | input delay of 3.35 ns (1.05 ns clock and 2.3 ns decision) | the real comparators |

Each array therefore has 5 + 1.05 − 2.45 = 3.6 ns from its switching to the next comparator clock.

@@RESULTS@@
