Records on the model
====================

These runs are too long for CI. They use the real-number model with the parameters that the model
bench fitted at each corner (extracted stage1, schematics of the other blocks), so every figure here
comes from the model.

Step response over amplitude
----------------------------

``make record-step`` steps the pins from −A/2 to +A/2 with a 1 ns edge and 100 Ω sources and reads
the time from the step until the output stays within 0.1 % of A around its own final value. The
largest step, 3 V at the pins, moves the outputs over the 3 Vpp of the swing row. Small steps settle
linearly. From about 1 V the first stage slews, and the time grows with the amplitude at the slew rate
(20 V/µs at ss_3v0_m20c, 30 V/µs at tt_3v3_27c and 45 V/µs at ff_3v6_85c, differential).

.. list-table:: Settling to 0.1 % in ns, model, from make model-params and make record-step run on commit 94b0b4d
   :header-rows: 1

   * - Step at the pins (V)
     - tt_3v3_27c
     - ss_3v0_m20c
     - ff_3v6_85c
   * - −0.05 to +0.05
     - 60.9
     - 84.6
     - 56.5
   * - −0.1 to +0.1
     - 61.1
     - 85.0
     - 56.6
   * - −0.25 to +0.25
     - 62.7
     - 88.1
     - 57.8
   * - −0.5 to +0.5
     - 70.2
     - 101.0
     - 61.7
   * - −0.75 to +0.75
     - 82.8
     - 120.2
     - 66.6
   * - −1 to +1
     - 97.4
     - 141.4
     - 64.8
   * - −1.25 to +1.25
     - 112.6
     - 163.3
     - 75.1
   * - −1.5 to +1.5
     - 128.1
     - 185.5
     - 85.6

Trim search over the span
-------------------------

``make record-search`` runs the calibration logic, rtl/tatfda_cal.sv, around the model's core with
each corner's parameter table, one calibration after another. The amplifier's offset is swept from
−9 to +9 mV in steps of V_u/8 with comparator offsets of 0 and ±15 mV, after the typed cases of
tests/cases/r1_search.txt. The model's time step is 0.25 ns, which holds while cal keeps the loop
open; 13 cases near the decision thresholds gave the same codes at 0.01 ns. Within the span
(|V_os| ≤ 63·V_u) the residual V_os + (2c − 63)·V_u must lie in [−V_u, +V_u) without comparator
offset, and within ±(V_u + 15 mV/G) with it, where G = ω_u·1 µs is the integrating gain. Beyond the
span the search must end at code 0 or 63. No case missed at any corner.

.. list-table:: Trim search on the model, make record-search on the working tree of commit 94b0b4d
   :header-rows: 1

   * - Corner table
     - V_u (mV)
     - G
     - Calibrations
     - Misses
     - Worst residual, comparator 0 mV
     - Worst residual, comparator ±15 mV (bound)
     - CPU
   * - tt_3v3_27c
     - 0.1332
     - 185.3
     - 3253
     - 0
     - 0.1284 mV
     - 0.2116 mV (0.2141)
     - 1291 s
   * - ss_3v0_m20c
     - 0.1352
     - 152.0
     - 3202
     - 0
     - 0.1276 mV
     - 0.2290 mV (0.2339)
     - 1240 s
   * - ff_3v6_85c
     - 0.1337
     - 226.2
     - 3241
     - 0
     - 0.1258 mV
     - 0.1926 mV (0.2000)
     - 1263 s

The model's comparator reads an exact tie (outp − outn + its offset = 0) as negative, so an offset
exactly on a decision threshold ends at +V_u, just outside the interval. The sweep's grid does not
land on a threshold. ``make test-search`` in CI runs the typed cases and a coarser sweep at
tt_3v3_27c, in steps of 1.25·V_u without comparator offset and 2.5·V_u with it.

Trim DAC under mismatch
-----------------------

Unlike the records above, this one comes from transistors: the dac bench on the schematic of the
trim DAC with stage1, stage2 and the feedback network extracted, as in CI. ``make record-dac`` runs
it nominal and with 30 mismatch samples at each corner (93 runs of 3 to 30 CPU seconds each) and
prints, per corner, the mean, the sigma and the worst sample of step_mv and span_mv, with the
distance from the mean to the specification's limit in sigma. Its seeds are the sample numbers, so
the first 10 samples of each corner are those of CI.

The trim DAC as landed has bits 3 to 5 as seven unary cells of 8 units, units of 1 µm by 80 µm, a
gate line driven by a source follower from the 16-unit reference, and r_d of 364 µm. Its record
below puts the least span 4.64σ from its limit at tt_3v3_27c and the largest step 6.21σ from its
limit at ss_3v0_m20c, so both lie beyond the 4.5σ aimed at. The span's spread is the spread of V_u
itself, and the error at mid-code stays under 5 µV in every sample. The DAC cuts that led there are
in the design failures.

.. list-table:: Trim DAC under mismatch, schematic of the trim DAC with the signal path extracted, ``make record-dac JOBS=7`` on commit 0d065fb
   :header-rows: 1

   * - Corner
     - Figure
     - Nominal
     - Mean of 30
     - σ
     - Worst of 30
     - Limit
     - Margin
   * - tt_3v3_27c
     - step_mv
     - 0.2674
     - 0.2724
     - 0.0034
     - 0.2796
     - 0.3
     - 8.20σ
   * - tt_3v3_27c
     - span_mv
     - 8.416
     - 8.432
     - 0.093
     - 8.171
     - 8
     - 4.64σ
   * - ss_3v0_m20c
     - step_mv
     - 0.2713
     - 0.2767
     - 0.0038
     - 0.2843
     - 0.3
     - 6.21σ
   * - ss_3v0_m20c
     - span_mv
     - 8.538
     - 8.555
     - 0.107
     - 8.257
     - 8
     - 5.17σ
   * - ff_3v6_85c
     - step_mv
     - 0.2685
     - 0.2733
     - 0.0031
     - 0.2799
     - 0.3
     - 8.70σ
   * - ff_3v6_85c
     - span_mv
     - 8.453
     - 8.468
     - 0.082
     - 8.237
     - 8
     - 5.74σ

The smallest step of the 30 samples at tt_3v3_27c is 0.2516 mV (sample 20), so the DAC is monotonic
in every one. Sample 21 gives the least span and sample 8 the largest step at every corner. Sample
21 also gave the least span in each of the other DAC cuts that were recorded, whose unit arrays
differed, which points at draws outside the array. The same DAC recorded on commit 73f2164, before
the bias cell's detector gained its devices, drew other values for the same sample numbers once the
netlist had changed, and gave 4.64σ for the span and 4.66σ for the step. A sigma from 30 samples
is itself uncertain by about ±13 %, so a margin near 4.6σ could
read from about 4.1σ to 5.3σ on another draw.
