Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked cases by hand with the kit's model parameters. A second review
of the plan added cases 7 to 9, and a review of the first landing, which read the netlists, benches
and waveforms and reran them from a fresh clone, added L1 to L5. A review of the third landing, rerun
from a fresh clone with cases of its own, added M1 to M3, and a review of the plan beyond the
specification (power-down and chopping) added N1 to N5. A review of the fourth landing, rerun from a
fresh clone with cases of its own, added P1 to P7, and a review of the plan after the signal path
added Q1 to Q5. V1 and V2 come from the project's own runs after the power-down landing. The table
keeps each finding, its failing case, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The DAC levels (2c − 63)·V_u are 2·V_u apart, so a plain binary search truncates. With
       V_os = −0.131 mV it ends at code 31 and leaves −0.270 mV, and the offset budget reaches 0.53 mV.
     - serious
     - One more unit cell shifts every trial by −V_u while cal is high and is parked on avdd after
       calibration, so the residual lies in [−V_u, +V_u).
     - The trim search around the real-number model (``make record-search``) sweeps the offset over
       ±9 mV in steps of V_u/8 with comparator offsets of 0 and ±15 mV at each corner's table, with
       no miss (the records on the model). ``make test-search`` runs a coarser sweep and the typed
       cases, among them −0.131 mV, in CI. The logic bench checks each kept bit against the model's
       own decision (row ``logic_bench``). On transistors, row ``offset_r1`` (the whole bench at tt
       with the inp device's threshold lowered by 1.26 mV) and row ``offset`` over 10 samples at
       every corner.
   * - R2
     - A steering DAC sinks 63·I_u whatever the code, and the CMFB's linear range limits it to about
       400 µS, so the first plan put the outputs 33 mV above vcm.
     - serious
     - Matched PMOS sources return 32·I_u to each side. The CMFB pairs were widened and given a dummy
       diode on their output-side drains (see the design failures).
     - ``whole.vocm_error_mv`` in every run of the whole bench.
   * - R3
     - The first strobe came 3 µs after rst_n, before a slow bias could be up, which could decide the
       MSB on the comparator's own offset.
     - moderate
     - bias_ok holds the logic before its settle count.
     - The whole bench releases rst_n at the end of its 1 µs supply ramp at every corner (cal_us,
       offset_mv); the startup bench prints bias_ok_us for both ramps.
   * - R4
     - At 3.4 Vpp and 3.0 V an output sits 0.85 V from vcm, where an NMOS CMFB pair stops conducting.
     - moderate (stretch row)
     - Long degenerated NMOS pairs and a low-V_dsat tail.
     - The swing bench ends where the common mode leaves 15 mV or the gain leaves 0.1 %; the loop
       bench takes the common-mode margin as the worse of rest and ±0.75 V.
   * - R5
     - At the IP's pins the four 10 kΩ resistors alone give 25.7 nV/√Hz, so 18 nV/√Hz cannot hold
       there within 4 mW.
     - ruling
     - Noise and offset rows are read at the amplifier's own input, as e_n and V_OS of fully
       differential amplifiers are stated.
     - The noise bench checks a lone rppd against √(4kTR) (row ``rppd_noise_check``), then prints
       noise_nv and noise_closed_nv; the whole bench prints offset_out_mv beside offset_mv.
   * - R6
     - The CI time was not derived; 33 whole runs at an assumed 2 CPU minutes dominate it.
     - moderate
     - The CPU time of one whole run was measured at ss_3v0_m20c before more runs were added.
     - The benchmark table in this folder.
   * - Note
     - The CMFB must sum the vcm-side drains; the output-side drains would close a positive loop with
       the inverting second stage.
     - note
     - Stage 1 sums the vcm-side drains.
     - Loop bench, cm_pm_deg.
   * - Note
     - A settling criterion taken at the source never settles, because the 100 Ω sources make the gain
       from the source 0.990.
     - note
     - settle_ns compares the output's change with the change at the pins.
     - Measure tests on known signals (``make test-measure``).
   * - Note
     - The o1 reset switch works at 2.0 to 2.85 V, where the NMOS half of a transmission gate is off.
     - note
     - The switch's PMOS is twice the NMOS width, so the PMOS alone gives the reset.
     - Whole bench, calibration at every corner.
   * - Note
     - The kit's HV MOS models carry safe-operating-area limits of 3.0 V with the check switched off.
     - note
     - No fix in the design; the datasheet states that outside start-up and wake-up no device sees
       more than avdd.
     - None; signoff does not judge device voltages.
   * - 7
     - With inp = inn = 0 V until the amplifier is up, the input pair is off, o1 rises to avdd and both
       outputs fall to 0 V, a second stable state that holds after the inputs rise to 1.5 V.
     - serious
     - Two NMOS clamps share the tail with the input pair, gates at 4/5 of vcm (1.2 V) from the trim
       DAC's divider. They take the tail and pull o1 low only when the input common mode collapses.
       The all-low state was seen first in a prototype operating point, before the clamps were added.
     - Row ``startup_late_inputs`` (pins at 0 V through the supply ramp, rising from 5 to 6 µs) at
       every corner.
   * - 8
     - If rst_n is released while vcm is still low, calibration runs with the pair off and a DAC current
       a fraction of its value, and holds a wrong code.
     - moderate
     - The port table and the datasheet state that rst_n may be released only once avdd, dvdd and vcm
       are all within range.
     - None by simulation; the whole bench has vcm present from the start.
   * - 9
     - The DAC step budget leaves little for mismatch: the 31-to-32 step swaps 32 units for 31 others,
       and dac_monotonic checks only the smallest step.
     - moderate
     - Units of W = 1 µm, L = 40 µm, 0.56 % sigma each. Narrower, longer units (W = 0.5 µm,
       L = 80 µm) were tried for a larger overdrive at the same gate area and gave smaller least
       steps, so the units stay. The window is kept by holding V_u over the corners and centring it
       (L1).
     - Rows ``dac_step_mismatch`` and ``dac_span_mismatch``, 10 samples at every corner.
   * - L1
     - The trim step reached 0.328 mV in 1 of 10 samples at tt_3v3_27c, and the nominal step at
       ss_3v0_m20c was 2 % under the limit: gm1 followed the beta multiplier's current, whose small
       core mismatched, and the input pair's gm moved against the PMOS core's over the corners.
     - serious
     - An NMOS core at the input pair's current per square with a cascoded PMOS mirror, a larger
       V-to-I pair, and V_u centred at 0.133 mV.
     - Rows ``dac_step_mismatch`` and ``dac_span_mismatch`` at every corner; the crossings table.
   * - L2
     - The common mode drifted 15 mV at ±0.37 V per side, so the swing ended at 1.46 to 1.70 Vpp at
       3.0 V, and the output common mode sat −16 mV from vcm at tt.
     - moderate (stretch row)
     - Each output is sensed at the midpoint of an rppd divider to vcm, the two source-coupled pairs
       have split tails with the degeneration between their sources, and the tail diode's drain is
       held at the tail node's voltage. The lower CMFB transconductance leaves the common mode about
       20 mV sigma from vcm under mismatch, listed in the design failures.
     - Row ``swing`` at every corner; ``loop`` at rest and at ±0.75 V; ``whole.vocm_error_mv`` in
       every sample.
   * - L3
     - Every small-signal bench takes its operating point from the transient fallback, which once
       landed in a wrong state, and nothing checked the state.
     - moderate
     - ac, loop, noise, psrr and swing check that both outputs lie within 100 mV of vcm and o1 0.7
       to 1.4 V below avdd, and stop with an error otherwise.
     - Measure tests with a wrong state (``measure_*_wrong_state``), which must give no figure.
   * - L4
     - settle_ns compares the output with −1 times the change at the pins, and the feedback
       resistors' mismatch leaves a gain error of about 0.12 %, so 8 of 30 samples printed 1500 ns.
     - moderate
     - settle_ns and its rows stay; the whole bench also prints settle_final_ns, to the output's own
       final value, and gain_error_pct.
     - Measure test with a known gain error of 0.2 % (``measure_whole_gain_error``).
   * - L5
     - The measures of ac, loop, noise, power and psrr had no test on a known network, and
       ``make plots`` needed matplotlib, which nothing installed.
     - minor
     - Each measure has tests on known networks, a reversed input and a missing input; ``make plots``
       installs matplotlib with pip, or stops with a message naming it.
     - ``make test-measure``.
   * - M1
     - Under mismatch the largest trim step reached 0.2961 mV and the least span 8.107 mV, 1.3 % from
       each limit, and over 80 samples the limits lay 3.2σ and 3.6σ from the means. The major carry
       at mid-code (32 units against 31) sets the step's spread, and gm1, the PMOS reference mirror
       and the V-to-I amplifier's offset set V_u's.
     - serious
     - Closed with P2: bits 3 to 5 as seven unary cells of 8 units, units of 1 µm by 80 µm, the gate
       line driven through a source follower, and V_u centred between the two limits.
     - Rows ``dac_step_mismatch`` and ``dac_span_mismatch``, 10 samples at every corner in CI, and
       ``make record-dac`` with 30 samples at every corner (the records): 6.21σ and 4.64σ.
   * - M2
     - THD, the first figure of an ADC driver, had no row. A run after calibration with 3 Vpp
       differential at 100 kHz into 2 pF per side gave −98 dBc at tt_3v3_27c, HD3 dominant.
     - moderate
     - No change of the circuit. The thd bench holds the trim code at 32, without the logic, and reads
       ngspice's fourier over the last of two periods.
     - Rows ``thd`` (every corner) and ``thd_mismatch`` (10 samples at tt_3v3_27c), at most −90 dBc.
   * - M3
     - The output common mode under mismatch ran from −30 to +64 mV over 30 samples of CI, and from
       −53 to +32 mV over another 30, because the degenerated CMFB pairs that gave the swing (L2)
       leave the common-mode loop little gain.
     - moderate
     - Open. The CMFB pairs are in the drawn stage1, so they are redrawn with the calibration blocks,
       aiming at ±15 mV in every sample with the swing and the common-mode margin kept.
     - ``whole.vocm_error_mv`` is printed in every sample, and gates nothing yet.
   * - N1
     - With chop high, an eight-cycle integrate interval (one period of a 500 kHz chop) makes the
       search 70 cycles, about 18.6 µs from rst_n, against the 16 µs row.
     - serious
     - During calibration the logic chops at f_clk/4, so the four-cycle integrate interval is one
       whole chop period and the search keeps its 46 cycles.
     - To come with the chopping mode: the whole bench measures cal_us and the trimmed offset with
       chop high too.
   * - N2
     - Chopping the input pair alone leaves the PMOS loads, whose input-referred flicker is their own
       times (gm_load/gm1)², about 0.5, so about 2.4 µV rms of today's 7.6 µV in 0.5 to 150 Hz stays.
     - serious
     - The loads are chopped too, and the estimate counts every device that is not chopped.
     - To come with the chopping mode: a table of each device's share of the input noise at 1 and
       10 Hz, and the chop_noise bench.
   * - N3
     - On a shared ADC that converts an even number of channels in turn, a chopper that changes state
       at every conversion meets each channel in the same phase, so chopping does nothing for it.
     - serious
     - The chopper advances once per complete channel frame, on an input chop_clk from the ADC's
       sequencer, and each channel's two consecutive samples are averaged.
     - To come with the chopping mode: the chop bench converts two channels in that pattern and
       prints each channel's averaged offset.
   * - N4
     - If pd reaches the analog at once while the logic sees it two synchroniser cycles later, a short
       pd pulse during an integrate interval collapses the bias while the search keeps its bits, up to
       16 steps (4.4 mV) wrong with cal_done high.
     - serious
     - pd and a falling bias_ok set an abort flag asynchronously, the analog powers down on pd OR
       abort, and the search restarts from the first bit.
     - The logic bench (row logic_bench) places pd 10 ns, one and two clock cycles wide at three
       points of every cycle from the wait for bias_ok through the first and the last bit, and after
       cal_done. Each case must end with cal_done high only on a complete search, on the code the
       model expects. The planted fault cal_pd_without_abort, which takes pd's abort behind the
       synchroniser, is caught by it. The pd_pulse bench pulses pd for 0.5 µs in the middle of a
       calibration at the transistor level (rows pd_pulse_done and pd_pulse_steps).
   * - N5
     - The power-down current would read leakage only: the logic draws nothing in ngspice, while its
       4 MHz clock tree takes about 1 µA from dvdd, and the trim DAC's divider 6 µA from vcm.
     - serious
     - In power-down the logic's clock is gated by a kit clock-gate cell, the chopper is parked and
       the divider opened.
     - Row pd_current sums the avdd, dvdd and vcm currents of the pd bench's transient 1 µs after pd
       rose, within 0.8 µA, and row pd_logic_current takes the routed logic's dvdd current from
       report_power with pd high and the gate closed, within 0.2 µA. The first gated logic drew
       2.03 µA with its synchronisers on the free clock; every flip-flop is now behind the gate.
   * - P1
     - CI of commit 16ef519 took 73 min 54 s and 514 CPU-minutes on an 8-core machine, most of it in
       the 33 whole runs (14,980 s of analysis), the 33 dac runs (8,242 s), the 13 thd runs and the 3
       loop runs. Six benches reached their operating point only through ngspice's transient fallback,
       and power-down and chopping would add about 200 CPU-minutes.
     - serious
     - Node sets for every inner node of the amplifier, from the loop bench's operating point at
       tt_3v3_27c, let ngspice's own operating point converge, so the loop bench no longer repeats the
       fallback for each of its analyses. The dac bench lost its 500-iteration limit, which sent a
       failing code through gmin stepping to the fallback. The whole bench ends 4.4 µs after
       calibration instead of 9.4 µs, and integrates with a charge tolerance of 0.3 pC.
     - Benchmarks (Before and after; Figures of the changed benches; A full signoff run): the four
       costly benches before and after at ss_3v0_m20c on one machine, the figures of old and new at
       each corner, and the CPU time of CI before and after.
   * - P2
     - CI's worst step under mismatch was 0.29869 mV at ss_3v0_m20c, 1.9σ of that corner's spread from
       the limit. A first segmented cut with units of four times the area slowed start-up at
       ss_3v0_m20c from 1.36 to 3.78 µs.
     - serious
     - Bits 3 to 5 become seven unary cells of 8 units, decoded in the logic and each switched
       through its own level shifter, with units of 1 µm by 80 µm and r_d of 364 µm. A source
       follower from the 16-unit reference drives the gate line, whose time constant on the
       reference's own gm had grown to about 0.7 µs (see the design failures).
     - Rows ``dac_step_mismatch`` and ``dac_span_mismatch``, 10 samples at every corner in CI. The
       30-sample record on commit 0d065fb puts the largest step 6.21σ (ss_3v0_m20c) and the least
       span 4.64σ (tt_3v3_27c) from their limits (the records).
   * - P3
     - signoff/tatfda_feedback.toml held two rows on the feedback network, the magnitude and the
       phase of β at 30 MHz.
     - minor
     - One row, |β/0.5 − 1| at 30 MHz at most 0.1, which bounds the magnitude within 10 % and the
       phase within 5.7°.
     - Row ``feedback_beta``: 0.029 to 0.030 on the extracted network at the three corners, and the
       planted C_f across R_in gives 0.29 to 0.36.
   * - P4
     - ``make record-dac`` had not been run on any tree.
     - minor
     - Run on the landed DAC, commit 0d065fb.
     - The records (Trim DAC under mismatch): mean, σ, worst and margin of step and span at each
       corner, and the README's table.
   * - P5
     - On the startup bench's 100 µs ramp at ss_3v0_m20c the bias cell's kick swung rail to rail at
       about 10 MHz while avdd rose from 2.10 to 2.34 V, and at ss, 2.97 V, −20 °C the ramp stopped
       inside that band. The detector had no hysteresis.
     - moderate
     - The detector's sink gains a third of its width while x is low, so x falls at 21 to 38 % of
       the final reference current (with the kick's share) and rises again only below about a
       fifth, under what the core keeps on its own when the kick lets go.
     - Row ``startup_kick_falls``, at most one fall over each whole ramp, 1 and 100 µs, at every
       corner; the crossing ss_2v97_m20c in the crossings table. A scratch run of the bias cell alone
       with avdd ramped down to 1.6 V and back and then dropped to 0 V, at seven corners and
       crossings, gave one fall a rising ramp and a restart after the drop (172 falls before).
   * - P6
     - At ff, 3.6 V, −20 °C the thd bench found no operating point (gmin stepping, source stepping and
       the transient fallback all stopped with a time step too small at outn).
     - moderate
     - The node sets of P1.
     - Crossings (Results), thd among its benches: −100.1 dBc at that crossing.
   * - P7
     - thd_mismatch drew its 10 samples at tt_3v3_27c, where the worst was −96.7 dBc, while a draw
       with other seeds at ss_3v0_m20c reached −90.45 dBc in one of 10 samples.
     - moderate
     - The row draws its samples at ss_3v0_m20c too. More loop gain at 100 kHz is the lasting fix and
       is planned after the two modes.
     - Row ``thd_mismatch`` at tt_3v3_27c and ss_3v0_m20c, 10 samples each. In the CI run of commit
       d4e5af5 the worst sample at ss_3v0_m20c gave −91.40 dBc (HD2 up to −95.3 dBc), met with
       1.4 dB left, and at tt_3v3_27c −96.74 dBc. In the CI run of commit 44777b1, whose changed
       netlist draws other values for the same samples, the worst were −91.15 dBc at ss_3v0_m20c
       (HD2 up to −95.0 dBc) and −95.2 dBc at tt_3v3_27c.
   * - Q1
     - bias_ok was NOR(kick, zb), which equals xb AND y AND z only while the kick follows the
       detector, so a kick held low (latched, or in power-down) would leave bias_ok high with the
       bias off.
     - serious
     - bias_ok is now xb AND y AND z, from the detector itself (a NAND3 and an inverter), and the kick
       stays NAND(xb, y). The power-down part, bias_ok held low and x and y tied while pd_analog is
       high, comes with the power-down mode.
     - The startup bench prints bias_ok_us for both ramps at every corner (−0.24 to −0.001 µs on the
       1 µs ramp, unchanged by the new gate). The logic bench holding bias_ok through pd, and a pd run
       on transistors at ss_3v0_m20c, are to come with the power-down mode.
   * - Q2
     - cal_done comes 48 cycles after bias_ok, so the 16 µs row rests on bias_ok and not on start-up,
       and nothing watched what the search needs from the DAC, its gate line settled before the
       first trial that switches cells.
     - serious
     - The gate-line driver of P2. The power-down part, pd_analog following pd directly once
       calibration is done, comes with the power-down mode.
     - The startup bench prints the gate line's error at the first trial that switches cells (row
       ``startup_gate_line``) and start_us against the 2 µs aim, at every corner and both ramps. The
       power-down part is to be tested by the power-down mode's wake-up row.
   * - Q3
     - The dac bench's Gray sweep visits code i XOR (i >> 1), which switches four cells at once from
       index 31 to 32 on a segmented DAC.
     - moderate
     - The sweep raises the cell count one cell at a time with bits 0 to 2 in reflected Gray order
       within each count, so each point switches one pair.
     - The dac bench (rows ``dac_span``, ``dac_step``, ``dac_monotonic`` and the mismatch rows), and
       ``make test-measure`` with the two known-level cases swept the same way.
   * - Q4
     - The model built its DAC from trim[5:0], so the thermometer outputs met the DAC only in whole
       runs, whose offsets visit cell counts 2 to 6; a decode slip that leaves the top cell off would
       pass every row.
     - moderate
     - The model takes its DAC level from the cell outputs and trim[2:0], and the logic bench checks
       the cells against the decode of trim on every cycle.
     - Row ``logic_bench`` with the ±9 mV sweep, and the planted fault
       tests/faults/cal_therm_top_cell.patch, which it catches (19 failures in CI of commit 44777b1).
   * - Q5
     - A kick re-armed by the supply check z, which trips near 2.5 V, would stay armed through the
       2.10 to 2.35 V band and chatter on.
     - moderate
     - Hysteresis in the detector (P5), with the kick re-armed by the detector alone, so it stays
       available whenever the core loses its current.
     - As P5: row ``startup_kick_falls`` and the bias cell's ramp down and back.
   * - V1
     - The loop measure took the injected currents' ratio with its sign reversed, reading the gain-1
       margin about 20° high (105.8° for 87.1° at tt_3v3_27c).
     - minor
     - Sign corrected in all three readings.
     - ``make test-measure``: a known loop with a loaded break.
   * - V2
     - The datasheet said that no device sees more than avdd, and that the power-down current settles
       within 1 µs of pd, though it is still falling then.
     - minor
     - Both statements narrowed.
     - None; documents only.

Planted faults
--------------

Each planted fault is a slip that a designer could make, applied by signoff to a copy of the
project, and must turn the named row from met to failed.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/trimdac_top_cell_swapped.patch
     - The top unary cell's switches land on the wrong summing nodes, so its 8 units steer against
       the others and the span above mid-code falls to about half (4.14 to 4.20 mV in CI).
     - Row ``dac_span`` (dac bench)
   * - tests/faults/feedback_cap_on_input.patch
     - The p side's C_f is drawn across R_in instead of R_f. It moves the model's fitted summing-node
       capacitance (0.82 to 0.30 pF at tt_3v3_27c) and its settling time.
     - Row ``model_agreement`` (model bench), 22.4 % at tt_3v3_27c, and row ``feedback_beta`` of
       signoff/tatfda_feedback.toml, 0.29 to 0.36
   * - tests/faults/stage1_drain_short.patch
     - The drains of the inn units of the drawn input pair also get vias onto the inp units' drain
       bus, which shorts the two drains.
     - LVS of signoff/tatfda_stage1.toml
   * - tests/faults/cal_bit_polarity.patch
     - The search keeps a bit when the comparator reads the integrated output as positive.
     - Row ``logic_bench`` (logic bench)
   * - tests/faults/cal_therm_top_cell.patch
     - The decode stops one cell short, so the top unary cell is never switched on.
     - Row ``logic_bench`` (logic bench)
