Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges that the three signoff corners leave out. The first stage is the extracted layout and every
other block its schematic, with the nominal devices. The runs were made with
``signoff sim build/crossings.toml ac loop noise dac whole --corner ...`` and ``signoff sim
build/crossings.toml startup --at ramp_us=1 ...`` on the tree of 2026-12-25 that added this table,
where build/crossings.toml is signoff/tatfda.toml with the five corners below added.

.. list-table:: Corners
   :header-rows: 1

   * - Name
     - MOS
     - avdd
     - Temperature
     - res, cap, hbt
     - dvdd
   * - ss_3v0_85c
     - ss
     - 3.0 V
     - 85 °C
     - wcs
     - 1.08 V
   * - ff_3v6_m20c
     - ff
     - 3.6 V
     - −20 °C
     - bcs
     - 1.32 V
   * - ff_3v0_85c
     - ff
     - 3.0 V
     - 85 °C
     - bcs
     - 1.08 V
   * - ff_wcs_3v3_27c
     - ff
     - 3.3 V
     - 27 °C
     - wcs
     - 1.2 V
   * - ss_bcs_3v3_27c
     - ss
     - 3.3 V
     - 27 °C
     - bcs
     - 1.2 V

.. list-table:: Results
   :header-rows: 1

   * - Figure
     - Limit
     - ss_3v0_85c
     - ff_3v6_m20c
     - ff_3v0_85c
     - ff_wcs_3v3_27c
     - ss_bcs_3v3_27c
   * - DC gain (dB)
     - ≥ 75
     - 100.5
     - 102.8
     - 98.3
     - 101.4
     - 102.2
   * - Unity-gain frequency (MHz)
     - ≥ 20
     - 26.3
     - 42.3
     - 38.0
     - 27.2
     - 40.5
   * - Phase margin at gain 1 (°)
     - ≥ 55
     - 106.5
     - 105.9
     - 103.1
     - 106.3
     - 105.6
   * - Common-mode loop margin (°)
     - ≥ 45
     - 82.6
     - 80.4
     - 79.6
     - 82.7
     - 80.2
   * - V-to-I loop margin (°)
     - ≥ 45
     - 72.3
     - 66.9
     - 68.1
     - 70.9
     - 68.5
   * - rz_ohm (Ω)
     - reported
     - 1295
     - 988
     - 1041
     - 1165
     - 1084
   * - rz_gm2
     - reported
     - 1.60
     - 1.63
     - 1.57
     - 1.57
     - 1.64
   * - Input noise at 100 kHz (nV/√Hz)
     - ≤ 18
     - 12.9
     - 9.7
     - 11.9
     - 10.9
     - 11.4
   * - Lone rppd against √(4kTR)
     - 0.9 to 1.1
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - Trim DAC span (mV)
     - ≥ 8
     - 8.73
     - 8.31
     - 8.66
     - 8.37
     - 8.67
   * - Largest trim DAC step (mV)
     - ≤ 0.3
     - 0.277
     - 0.264
     - 0.275
     - 0.266
     - 0.275
   * - Start-up after a 1 µs ramp (µs)
     - ≤ 5
     - 1.31
     - 0.68
     - 0.83
     - 0.91
     - 1.02
   * - Calibration time (µs)
     - ≤ 16
     - 12.63
     - 12.63
     - 12.63
     - 12.63
     - 12.63
   * - Input offset after trim (mV)
     - ≤ 0.5
     - 0.138
     - 0.131
     - 0.137
     - 0.132
     - 0.137
   * - Settling of a 1 V step to 0.1 % (ns)
     - ≤ 500
     - 99.5
     - 65.7
     - 62.1
     - 85.4
     - 51.3
   * - Output common mode from vcm (mV)
     - reported
     - −4.4
     - −0.5
     - +5.5
     - +6.7
     - −13.3

Every block works at every crossing and no row is missed there, so no configuration of crossings is
kept. The trim DAC's span is least at fast and cold (8.31 mV), where V_u sits 2 % below its typical
value, and its step is largest at slow and hot (0.277 mV); these two ends bound the window that the
mismatch samples have to fit in.
