Crossings
=========

Each bench's shortest case was run once, outside CI, at the crossings of the specification's ranges
that the three signoff corners leave out, and at ss, 2.97 V, −20 °C, 1 % under the supply range. The
signal path is drawn: stage1, stage2 and the feedback network are extracted from their layouts, and
every other block is its schematic, with nominal devices. The transistor benches and the model were
run on commit 0d065fb, with the segmented trim DAC and the bias cell's new detector, with

.. code-block:: sh

   signoff sim build/crossings.toml ac loop noise dac swing psrr thd startup_late whole model power \
     startup --corner ss_3v0_85c,ff_3v6_m20c,ff_3v0_85c,ff_wcs_3v3_27c,ss_bcs_3v3_27c,ss_2v97_m20c \
     --samples 0 -j 7

build/crossings.toml is signoff/tatfda.toml with the six corners below added. psrr has rows under
mismatch only, so it gave no nominal run, and its row below, with those of stage1, stage2 and the
feedback network alone, is from commit baf292d, run the same way with each drawn block's
configuration extended. Those blocks have not changed since. One run on 0d065fb reached its
operating point only through ngspice's transient fallback, the loop bench at ss_3v0_85c, whose
state check then passed. Every other operating point converged in ngspice's own analysis.

The loop bench's three rows are from commit 4cda88e, with the power-down devices in, run the same way
at these six corners and at the three signoff corners (``signoff sim build/crossings.toml loop
--corner ... --samples 0 -j 8``). There the loop bench took three operating points at
ff_wcs_3v3_27c and two of three at ss_3v0_85c from the transient fallback, and their state checks
passed.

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
   * - ss_2v97_m20c
     - ss
     - 2.97 V
     - −20 °C
     - wcs
     - 1.08 V

.. list-table:: Results
   :header-rows: 1

   * - Figure
     - Limit
     - ss_3v0_85c
     - ff_3v6_m20c
     - ff_3v0_85c
     - ff_wcs_3v3_27c
     - ss_bcs_3v3_27c
     - ss_2v97_m20c
   * - DC gain (dB)
     - ≥ 75
     - 100.4
     - 102.6
     - 98.1
     - 101.1
     - 102.1
     - 102.2
   * - Unity-gain frequency (MHz)
     - ≥ 20
     - 26.3
     - 42.3
     - 38.0
     - 27.2
     - 40.5
     - 28.9
   * - Phase margin at gain 1 (°), commit 4cda88e
     - ≥ 55
     - 89.9
     - 84.6
     - 82.9
     - 88.5
     - 85.9
     - 92.0
   * - Common-mode loop margin (°), commit 4cda88e
     - ≥ 45
     - 80.9
     - 78.8
     - 77.9
     - 81.2
     - 78.5
     - 81.8
   * - V-to-I loop margin (°), commit 4cda88e
     - ≥ 45
     - 72.3
     - 66.9
     - 68.1
     - 70.9
     - 68.6
     - 71.1
   * - rz_ohm (Ω)
     - reported
     - 1294
     - 988
     - 1040
     - 1165
     - 1084
     - 1281
   * - Input noise at 100 kHz (nV/√Hz)
     - ≤ 18
     - 12.91
     - 9.67
     - 11.86
     - 10.88
     - 11.41
     - 10.59
   * - Lone rppd against √(4kTR)
     - 0.9 to 1.1
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - Supply power (mW)
     - ≤ 4 at tt
     - 3.339
     - 4.332
     - 4.402
     - 3.226
     - 4.388
     - 2.584
   * - Start-up after a 1 µs ramp (µs)
     - ≤ 5, project aim ≤ 2
     - 1.22
     - 0.22
     - 0.27
     - 0.40
     - 0.98
     - 1.31
   * - Start-up after a 100 µs ramp (µs)
     - ≤ 5, project aim ≤ 2
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Kick falls, 1 µs and 100 µs ramps
     - ≤ 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - Trim DAC gate line at the first trial, worse ramp (%)
     - ≤ 1
     - 0.001
     - 0.001
     - 0.014
     - 0.003
     - 0.004
     - 0.003
   * - Start-up with the pins at 0 V (µs)
     - ≤ 5
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Trim DAC span (mV)
     - ≥ 8
     - 8.645
     - 8.239
     - 8.579
     - 8.297
     - 8.585
     - 8.552
   * - Largest trim DAC step (mV)
     - ≤ 0.3
     - 0.2746
     - 0.2618
     - 0.2725
     - 0.2636
     - 0.2727
     - 0.2717
   * - Calibration time (µs)
     - ≤ 16
     - 12.63
     - 12.63
     - 12.63
     - 12.63
     - 12.63
     - 12.63
   * - Input offset after trim (mV)
     - ≤ 0.5
     - 0.137
     - 0.131
     - 0.136
     - 0.132
     - 0.136
     - 0.136
   * - Settling of a 1 V step to 0.1 % (ns)
     - ≤ 500
     - 99.5
     - 67.0
     - 62.9
     - 84.2
     - 50.4
     - 100.7
   * - Output common mode from vcm (mV)
     - reported
     - −4.8
     - −0.8
     - +5.2
     - +6.4
     - −13.6
     - −12.5
   * - THD at 100 kHz, 3 Vpp (dBc)
     - ≤ −90
     - −95.0
     - −100.1
     - −98.7
     - −96.6
     - −99.4
     - −93.2
   * - PSRR at 100 kHz (dB), commit baf292d
     - ≥ 50 (stretch)
     - 105.7
     - 104.5
     - 106.5
     - 106.1
     - 105.5
     - 102.6
   * - Output swing at 3.0 V (Vpp)
     - ≥ 3 (stretch)
     - 3.331
     - 3.917
     - 3.641
     - 4.083
     - 3.166
     - 3.449
   * - Model against transistors, settling (%)
     - ≤ 15
     - 9.54
     - no figure
     - 19.86
     - 6.10
     - 10.79
     - 1.43
   * - stage1 alone, gain-bandwidth into o1 (MHz)
     - ≥ 22
     - 22.21
     - 33.38
     - 27.16
     - 25.68
     - 29.76
     - 26.77
   * - stage2 alone, R_z·gm2
     - 1.25 to 2.0
     - 1.603
     - 1.628
     - 1.526
     - 1.580
     - 1.613
     - 1.787
   * - Feedback network alone, |β/0.5 − 1| at 30 MHz
     - ≤ 0.1
     - 0.0305
     - 0.0290
     - 0.0293
     - 0.0303
     - 0.0291
     - 0.0302

Every transistor bench gives its figures at every crossing and meets its rows there. The power row
holds at the typical corner only; at the fast and the cold crossings the supply current rises with
the bias, up to 4.40 mW at ff, 3.0 V, 85 °C. stage1's gain-bandwidth is least at slow and hot,
22.21 MHz against 22, and the swing least with slow MOS and fast resistors (3.17 Vpp). The swing
bench sets avdd to 3.0 V at every corner, so its figure at ss_2v97_m20c is that of ss_3v0_m20c. The
bias cell's kick falls once on either ramp at every crossing, start-up stays within 1.31 µs, and the
trim DAC's gate line is within 0.015 % at the first trial that can switch cells.

The model misses its row at two crossings. At ff, 3.0 V, 85 °C it settles in 49.5 ns against the
transistors' 61.7 ns, 19.9 % apart, and at ff, 3.6 V, −20 °C the model bench gives no figure: its
closed-loop deck, which takes every operating point from a transient, ends with the supply current
not a number and the outputs out of their state. On commit baf292d the two crossings were the other
way round (18.2 % at ff, 3.6 V, −20 °C and no figure at ff, 3.0 V, 85 °C). Both stood in
signoff/pending; at the three signoff corners the model agrees within 1.6 %.

With the power-down devices in (commit 7d69824), the model bench was run again at those two crossings
(``signoff sim`` of signoff/tatfda.toml with the crossing corners added, ``model --corner
ff_3v6_m20c,ff_3v0_85c --samples 0``). At ff, 3.0 V, 85 °C the model now settles in 59.9 ns against
61.8 ns (3.06 %) and wakes in 0.181 µs against 0.171 µs (5.95 %), so both rows hold there. At ff,
3.6 V, −20 °C both miss: settling 53.0 ns against 65.0 ns (18.37 %), wake-up 0.136 µs against
0.182 µs (25.07 %). The crossings' other benches, the loop bench aside, were not rerun on this tree.
