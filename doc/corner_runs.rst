Corner and mismatch runs
========================

Three runs are too long for CI and were made with the make targets below. Every figure comes
from the schematic blocks with the extracted first-stage array, as signoff/mikshape.toml
simulates them.

Tone on mismatch samples
------------------------

``make conversions-mismatch`` converts the -1 dBFS tone at 3fs/8 at tt, on the nominal
devices and on five fixed-seed mismatch samples (signoff sim of the conversions bench with
``--samples 5``), in the package with the output buffers. The run was made on commit
937f3c9, after bias_gen's mirrors became multi-finger devices and the stage-2 units were
written out one by one, so every matched device draws its own mismatch. The table gives
each run's largest code error over its 8 codes against the ideal code at the top-plate
switch edge, its power, the model's agreement and the reference span's largest move at the
comparator edges.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest code error (LSB)
     - Power (mW)
     - Model against transistors (LSB rms)
     - Reference span (mV)
   * - tt, nominal
     - 1
     - 0.490
     - 0.5
     - 0.134
   * - sample 1
     - 2
     - 0.521
     - 1.0
     - 0.284
   * - sample 2
     - 2
     - 0.493
     - none (see below)
     - 0.211
   * - sample 3
     - 1
     - 0.475
     - 0.5
     - 0.203
   * - sample 4
     - 1
     - 0.483
     - 0.354
     - 0.168
   * - sample 5
     - 2
     - 0.502
     - 0.707
     - 0.133

Every sample holds the 3 LSB of the typical row, and the worst is 2 LSB against 3 LSB on
the run of commit 8a8d8e3, before the amplifier's cascodes and the bias mirrors changed.
The samples draw mismatch in every device of the converter, so their errors add the
comparators' and the amplifier's offsets, which the one bit of redundancy absorbs, to the
capacitor mismatch of both arrays, which it does not. The model runs without mismatch, so
its agreement on a sample is a reading, not a row. On sample 2 the noise deck that the
conversions bench runs beside the top level found no comparator edge for its integration
time (ngspice logged "measure t_out when: out of interval"), so the bench stopped before
the model and printed no agreement. The noise deck judges its input noise without
mismatch, and this sample's failure is listed here, not mended.

Even mode on transistors
------------------------

``make even-tone`` converts a -1 dBFS tone at 31fs/128 (near fs/4) at tt with DWA_MODE
high, through the conversions bench on the whole converter in the package with the control
logic co-simulated (runs/even_mode.toml). It was run on commit 937f3c9.

.. list-table::
   :header-rows: 1

   * - Sample (ns)
     - Input (mV)
     - Code
     - Ideal code
     - Model
   * - 702.646
     - -530.270
     - 240
     - 240
     - 240
   * - 902.646
     - 689.520
     - 864
     - 865
     - 864
   * - 1102.646
     - 597.937
     - 818
     - 818
     - 818
   * - 1302.646
     - -630.840
     - 189
     - 189
     - 189
   * - 1502.645
     - -659.844
     - 173
     - 174
     - 173
   * - 1702.646
     - 566.089
     - 801
     - 801
     - 801
   * - 1902.646
     - 715.398
     - 879
     - 878
     - 878
   * - 2102.645
     - -495.877
     - 259
     - 258
     - 258

Every code lies within 1 LSB of the ideal, and the model with the even rule, its
parameters from the block runs at tt, agrees to 0.5 LSB rms. The fitted sampling instant
lies 0.044 ns from the aperture bench. Eight codes show that the converter works with
backward pointer steps on transistors, not the notch, which the model's tests show.

Crossing corners
----------------

``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges, defined in crossings/mikshape_crossings.toml and
crossings/cdac1_array_crossings.toml: ss at 1.71 V and -40 C with res and cap low, ff at
1.71 V and 85 C with res and cap low and with them high, ss at 1.71 V and 85 C, ff at
1.89 V and -40 C, and tt with res and cap high and with them low. The table gives the run
on commit 9ac0559 (schematic blocks, the benches that load the array with its extraction),
except aperture, whose deck gained the package in the next commit and moved by 0.005 ns at
ss_cold with it.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 C, rc low
     - ff, 1.71 V, 85 C, rc low
     - ff, 1.71 V, 85 C, rc high
     - ss, 1.71 V, 85 C
     - ff, 1.89 V, -40 C
     - tt, rc high
     - tt, rc low
   * - sample_boost.vmax_device_v
     - 1.7462
     - 1.7164
     - 1.7149
     - 1.7387
     - 1.8977
     - 1.8127
     - 1.8199
   * - sample_boost.vgs_min_v
     - 1.5269
     - 1.5023
     - 1.507
     - 1.5268
     - 1.6743
     - 1.6032
     - 1.5986
   * - sample_boost.release_ns
     - 2.3471
     - 1.6144
     - 2.0743
     - 2.5201
     - 1.6134
     - 2.2379
     - 1.7401
   * - comparator_offset.hysteresis_mv
     - 0.20006
     - 0.20005
     - 0.19974
     - 0.19997
     - 0.19994
     - 0.19974
     - 0.20005
   * - comparator_offset.decision_ns
     - 0.72118
     - 0.47614
     - 0.51245
     - 0.69574
     - 0.4394
     - 0.57314
     - 0.53387
   * - amp_dc.gain_min_db
     - 78.023
     - 68.568
     - 74.192
     - 71.187
     - 79.665
     - 80.162
     - 78.979
   * - amp_dc.output_cm_v
     - 0.90126
     - 0.90204
     - 0.90119
     - 0.90066
     - 0.90087
     - 0.90048
     - 0.90126
   * - amp_loop.phase_margin_deg
     - 76.647
     - 79.755
     - 80.603
     - 79.199
     - 79.853
     - 80.159
     - 79.3
   * - amp_loop.cm_phase_margin_deg
     - 72.91
     - 76.225
     - 76.017
     - 74.85
     - 76.401
     - 75.781
     - 75.959
   * - amp_settle.settling_error_pct
     - 0.10107
     - 0.13852
     - 0.087202
     - 0.089315
     - 0.10333
     - 0.069967
     - 0.087292
   * - bias_startup.startup_us
     - 0.102
     - 0.038
     - 0.036
     - 0.134
     - 0
     - 0.032
     - 0.034
   * - aperture.aperture_ns
     - 0.43315
     - 0.11045
     - 0.16855
     - 0.3012
     - 0.09135
     - 0.1858
     - 0.14715
   * - steps.worst_dev_pct
     - 0.058979
     - 0.058977
     - 0.042117
     - 0.04963
     - 0.049631
     - 0.042117
     - 0.058978

Every figure meets its row. The narrowest margins are sample_boost_stress at ff, 1.89 V,
-40 C (1.8977 V against 1.90 V) and amp_dc_gain at ff, 1.71 V, 85 C with res and cap low
(68.57 dB against 66 dB), both mended in this run's design (design notes). Read at
+-0.7 V and after 1 us, the gain at that crossing was 64.8 dB before the cascode bias
diode was widened. The earlier runs of this target missed amp_dc_gain there (65.56 dB on
the old chord reading), gave no amp_loop figure at ss, 1.71 V, -40 C with res and cap low,
and stopped the aperture bench with a time step too small at ff, 1.71 V, 85 C.
