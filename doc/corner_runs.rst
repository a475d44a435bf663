Corner and mismatch runs
========================

Two runs are too long for CI and were made once with the make targets below on the design
of this release. Every figure comes from the schematic blocks with the extracted first-stage
array, as signoff/mikshape.toml simulates them.

Tone on mismatch samples
------------------------

``make conversions-mismatch`` converts the -1 dBFS tone at 3fs/8 at tt, on the nominal
devices and on five fixed-seed mismatch samples (signoff sim of the conversions bench with
``--samples 5``). The table gives each run's largest code error over its 8 codes against the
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

Crossing corners
----------------

``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges, defined in crossings/mikshape_crossings.toml and
crossings/cdac1_array_crossings.toml: ss at 1.71 V and -40 C with res and cap low, ff at
1.71 V and 85 C with res and cap low and with them high, ss at 1.71 V and 85 C, ff at
1.89 V and -40 C, and tt with res and cap high and with them low. The amp_loop runs were
made again after its tie resistors changed from 1 TOhm to 1 GOhm (design notes), and the
table gives that second run.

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
     - 81.894
     - 65.557
     - 70.257
     - 67.916
     - 81.379
     - 77.466
     - 81.502
   * - amp_dc.output_cm_v
     - 0.90133
     - 0.902
     - 0.9012
     - 0.90074
     - 0.9009
     - 0.90057
     - 0.90133
   * - amp_loop.phase_margin_deg
     - none
     - 77.924
     - 79.19
     - 77.201
     - 78.738
     - 78.726
     - 77.438
   * - amp_loop.cm_phase_margin_deg
     - none
     - 76.054
     - 75.907
     - 74.906
     - 76.304
     - 75.772
     - 75.869
   * - amp_loop.unity_gain_mhz
     - none
     - 14.301
     - 10.337
     - 12.282
     - 12.359
     - 10.633
     - 14.774
   * - amp_settle.settling_error_pct
     - 0.087798
     - 0.24472
     - 0.067151
     - 0.13157
     - 0.069819
     - 0.063127
     - 0.086735
   * - bias_startup.startup_us
     - 0.102
     - 0.038
     - 0.036
     - 0.134
     - 0
     - 0.032
     - 0.034
   * - aperture.aperture_ns
     - 0.43095
     - none
     - none
     - 0.2993
     - 0.09095
     - 0.18465
     - 0.1466
   * - steps.worst_dev_pct
     - 0.058979
     - 0.058977
     - 0.042117
     - 0.04963
     - 0.049631
     - 0.042117
     - 0.058978

A cell that reads none printed no figure there. Three of the crossings miss, and each
stands in signoff/pending:

- amp_dc_gain reads 65.56 dB at ff, 1.71 V, 85 C with res and cap low, against 66 dB. The
  gain falls at the ends of the +-0.7 V swing, where the output cascodes run out of
  headroom at the low supply and high temperature. The other hot corners at 1.71 V give
  67.9 and 70.3 dB.
- amp_loop prints no figure at ss, 1.71 V, -40 C with res and cap low, because its own check
  wants the loop's unity-gain frequency (14.97 MHz there) within 30 % of the one that the
  step's settling gives (21.79 MHz), and it lies 31 % below. The same two methods differ by
  27 to 29 % at the three signoff corners, which is not explained yet. The phase margins are
  not in doubt at the corners where the bench prints them.
- aperture stops with a time step too small at 200 ns, where TOP1 and TRK1 rise together,
  at ff, 1.71 V, 85 C, with res and cap low and with them high, so it gives no figure there.

Every other figure meets its row, sample_boost_stress included (1.948 V against 1.95 V at
ff, 1.89 V, -40 C, the narrowest margin).
