Corner and mismatch runs
========================

Three runs are too long for CI and were made with the make targets below. Every figure comes
from the schematic blocks with the extracted first-stage array, as signoff/mikshape.toml
simulates them.

Tone on mismatch samples
------------------------

``make conversions-mismatch`` converts the -1 dBFS tone at 3fs/8 at tt, on the nominal
devices and on five fixed-seed mismatch samples (signoff sim of the conversions bench with
``--samples 5``). It was run on commit 8a8d8e3 and not again after the residue amplifier's
output cascodes and their bias changed (commit d32ea80). The table gives each run's largest code error over its 8 codes against the
ideal code at the top-plate switch edge.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest code error (LSB)
     - Power (mW)
   * - tt, nominal
     - 1
     - 0.475
   * - sample 1
     - 2
     - 0.464
   * - sample 2
     - 2
     - 0.515
   * - sample 3
     - 3
     - 0.458
   * - sample 4
     - 3
     - 0.488
   * - sample 5
     - 2
     - 0.497

Every sample holds the 3 LSB of the typical row. The samples draw mismatch in every device
of the converter, so their errors add the comparators' and the amplifier's offsets, which
the one bit of redundancy absorbs, to the capacitor mismatch of both arrays, which it does
not.

Even mode on transistors
------------------------

``make even-tone`` converts a -1 dBFS tone at 31fs/128 (near fs/4) at tt with DWA_MODE
high, through the conversions bench on the whole converter with the control logic
co-simulated (runs/even_mode.toml). It was run on commit 569ab29, whose logic and analog blocks are those of the release, and
on 46451c8 before the pointer memory kept one pointer, with the same codes.

.. list-table::
   :header-rows: 1

   * - Sample (ns)
     - Input (mV)
     - Code
     - Ideal code
     - Model
   * - 1102.763
     - 597.338
     - 818
     - 817
     - 818
   * - 1302.763
     - -631.395
     - 189
     - 188
     - 189
   * - 1502.763
     - -659.300
     - 173
     - 174
     - 174
   * - 1702.763
     - 566.695
     - 801
     - 802
     - 801
   * - 1902.763
     - 714.913
     - 878
     - 878
     - 878
   * - 2102.763
     - -496.536
     - 258
     - 257
     - 258
   * - 2302.763
     - -763.640
     - 121
     - 121
     - 120
   * - 2502.763
     - 421.597
     - 727
     - 727
     - 727

Every code lies within 1 LSB of the ideal code at the top-plate switch edge, the model
with the even rule agrees to 0.5 LSB rms, and the power is 0.474 mW. The run takes the
sampling instant 0.165 ns ahead of the switch edge from its own top plates. Eight codes
show that the converter works with backward pointer steps on transistors, not the notch
at fs/4, which the model's tests show.

Crossing corners
----------------

``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges, defined in crossings/mikshape_crossings.toml and
crossings/cdac1_array_crossings.toml: ss at 1.71 V and -40 C with res and cap low, ff at
1.71 V and 85 C with res and cap low and with them high, ss at 1.71 V and 85 C, ff at
1.89 V and -40 C, and tt with res and cap high and with them low. The table gives the run
on commit d32ea80, on a clean clone, beside the CI run of that commit.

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
     - 1.9007
     - 1.7671
     - 1.7671
     - 1.8343
     - 1.9482
     - 1.8687
     - 1.8687
   * - sample_boost.vgs_min_v
     - 1.5659
     - 1.561
     - 1.5714
     - 1.5698
     - 1.7372
     - 1.6585
     - 1.6483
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
     - 81.384
     - 73.312
     - 71.032
     - 74.655
     - 79.273
     - 75.037
     - 81.571
   * - amp_dc.output_cm_v
     - 0.9013
     - 0.902
     - 0.90119
     - 0.90075
     - 0.90088
     - 0.90055
     - 0.90131
   * - amp_loop.phase_margin_deg
     - 77.024
     - 80.219
     - 81.088
     - 79.397
     - 80.599
     - 80.602
     - 79.737
   * - amp_loop.cm_phase_margin_deg
     - 73.31
     - 76.231
     - 76.011
     - 75.099
     - 76.444
     - 75.884
     - 76.107
   * - amp_loop.unity_gain_mhz
     - 14.973
     - 14.406
     - 10.356
     - 12.333
     - 12.356
     - 10.628
     - 14.841
   * - amp_settle.settling_error_pct
     - 0.086913
     - 0.095684
     - 0.06373
     - 0.077747
     - 0.075901
     - 0.061817
     - 0.087294
   * - bias_startup.startup_us
     - 0.102
     - 0.038
     - 0.036
     - 0.134
     - 0
     - 0.032
     - 0.034
   * - aperture.aperture_ns
     - 0.43215
     - 0.1094
     - 0.16695
     - 0.29925
     - 0.09125
     - 0.18485
     - 0.1468
   * - steps.worst_dev_pct
     - 0.058979
     - 0.058977
     - 0.042117
     - 0.04963
     - 0.049631
     - 0.042117
     - 0.058978

Every figure meets its row, sample_boost_stress included (1.948 V against 1.95 V at ff,
1.89 V, -40 C, the narrowest margin). The earlier run of this target missed three cases,
which the design notes describe: amp_dc_gain read 65.56 dB at ff, 1.71 V, 85 C with res
and cap low, amp_loop gave no figure at ss, 1.71 V, -40 C with res and cap low, and
aperture stopped with a time step too small at ff, 1.71 V, 85 C.
