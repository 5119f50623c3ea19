tatfda datasheet
================

tatfda drives both inputs of a 12-bit, 1 MS/s SAR ADC from a differential signal at a gain of −1.
It runs from a 3.0 to 3.6 V analog supply and a 1.08 to 1.32 V logic supply, drives 2 pF on each
output, and calibrates its own input offset once after reset. Every circuit figure below comes from
ngspice with the kit's corner models, on stage1, stage2 and the feedback network extracted from their
layouts (capacitance only) and the schematics of every other block ("extracted signal path"), unless
it says otherwise.

::

   inp, inn --R_in--s_in--+--[tatfda_amplifier]--+--> outp, outn (2 pF each, to the ADC)
                          |                      +--> tatfda_comparator --> dout --+
                 vcm--s_cm+--s_fb--R_f || C_f----+                                 |
                                                                                    v
   clk, rst_n --> tatfda_cal --> level shifters --> s_in, s_fb, s_cm, s_rst, trim[2:0], seven
                                                    unary cells, shift, comparator clock
   tatfda_amplifier: tatfda_bias -> tatfda_stage1 (cmfb, trim dac) -> tatfda_stage2 (Cc, triode R_z)


Operation
---------

After power-up the amplifier runs closed loop at trim code 32 while rst_n is low. When rst_n is
released, tatfda_cal opens s_in and s_fb, ties both amplifier inputs to vcm through s_cm, waits for
bias_ok, and then decides the six bits of the trim code, most significant first, on the 4 MHz clock.

.. list-table:: Calibration sequence
   :header-rows: 1

   * - Phase
     - Cycles of 250 ns
     - cal
     - s_rst
     - comparator clock
   * - wait for bias_ok
     - as needed
     - 1
     - 1
     - 0
   * - settle
     - 4
     - 1
     - 1
     - 0
   * - each bit: reset
     - 2
     - 1
     - 1
     - 0
   * - each bit: integrate
     - 4
     - 1
     - 0
     - 0
   * - each bit: decide
     - 1
     - 1
     - 0
     - high
   * - done
     - held
     - 0
     - 0
     - 0

During each reset s_rst shorts o1p to o1n and outp to outn. The amplifier then integrates its own
offset plus the DAC level, open loop, and the StrongARM comparator reads the sign. A bit is kept when
the output reads negative. While cal is high one more DAC unit shifts every trial by −V_u, so the code
found leaves a residual within ±V_u. cal_done rises 12.6 µs after rst_n at every corner when bias is
already up.

The trim DAC puts (2c − 63)·V_u at the amplifier's input, with V_u = I_u/gm1. Bits 0 to 2 switch
cells of 1, 2 and 4 units, and the logic decodes bits 3 to 5 into seven unary cells of 8 units, each
switched through its own level shifter, so a carry such as 31 to 32 swaps one cell for 7 units
instead of 32 units for 31. Every unit is an NMOS device of its own. I_u is set by a fraction of vcm
across an rppd resistor and mirrored into a 16-unit reference, whose drain drives the units' common
gate line through a source follower. gm1 follows 1/R_B of the beta multiplier, whose NMOS core runs
at the input pair's current per square, so V_u is set by a ratio of two rppd resistors and holds
within 2 % over the three corners (0.134 mV at tt_3v3_27c).

Power-down
----------

pd high powers every analog branch down and keeps the trim code and cal_done. The logic passes it to
the analog as pd_analog through a level shifter of its own. There the beta multiplier's gates go to
the rails and its start-up kick is held off, o1p and o1n go to avdd, and every sink's gate to avss.
The trim DAC's divider from vcm opens, and its reference and gate-line follower rest at vcm, near
their working levels. The comparator's clock is low, and the logic's clock stops behind its gate. The
outputs are then undriven and follow the pins through R_in and R_f, loaded by the common-mode sense
resistors to vcm, so each output sits at about 0.69 of the way from vcm to its own pin.

When pd falls, the bias cell starts from the same state as at power-up, with one fall of its kick,
and the amplifier settles on the kept code. cal_done stays high throughout. pd during calibration
sets the logic's abort flag at once, and the calibration then starts again from the first bit once
pd is low and bias_ok is back, with cal_done low until it completes.

.. list-table:: Power-down timing
   :header-rows: 1

   * - Event
     - Time
   * - pd rising to pd_analog rising
     - gates only, within 10 ns
   * - pd_analog rising to bias_ok low
     - within 1 µs
   * - pd falling to pd_analog falling, after cal_done
     - gates only, within 10 ns
   * - pd_analog falling to the output within 0.1 %, 1 V at the pins
     - at most 2 µs (row pd_wake)
   * - pd falling to a restarted calibration's end, pd during calibration
     - 2 clock cycles, the wake-up, and 12.6 µs

In the CI run of commit a76b710 (extracted signal path), the part draws 0.365 µA in power-down at
tt_3v3_27c from avdd, dvdd and the vcm pin together (0.394 and 0.594 µA at ss_3v0_m20c and
ff_3v6_85c), the mean 1.0 to 1.5 µs after pd rises, still falling, and the routed logic 0.083 µA
more from dvdd. Wake-up takes 0.25, 0.75 and 0.18 µs at the three corners, and the offset after
wake-up is within 0.1 µV of the offset before power-down in every run of the pd bench. With pd
pulsed for 0.5 µs in the middle of a calibration, the calibration completes and ends within one
step of an uninterrupted one at every corner.

.. image:: wake_up.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - inp, inn
     - input
     - analog
     - differential input, common mode 1.5 V
   * - outp, outn
     - output
     - analog
     - to the ADC, 2 pF per side, common mode set by vcm
   * - vcm
     - input
     - analog
     - 1.5 V reference, 6 µA into the trim DAC's divider, gates otherwise; leakage in power-down
   * - clk
     - input
     - dvdd
     - 4 MHz calibration clock
   * - rst_n
     - input
     - dvdd
     - active low; release it only once avdd, dvdd and vcm are all within range
   * - pd
     - input
     - dvdd
     - active high power-down; the trim code and cal_done are kept, and a calibration in progress
       starts again once pd is low
   * - cal_done
     - output
     - dvdd
     - high once the trim code is final
   * - trim[5:0]
     - output
     - dvdd
     - the code found, for test
   * - avdd, dvdd, avss
     - supply
     -
     - 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground

Conditions of use
-----------------

- avdd 3.0 to 3.6 V, dvdd 1.08 to 1.32 V, −20 to 85 °C.
- vcm at 1.5 V, the input common mode at 1.5 V, and at most 2 pF on each output.
- clk at 4 MHz whenever calibration runs.
- rst_n must be released only once avdd, dvdd and vcm are all within range. Calibration runs once,
  and with vcm low the input pair is off and the DAC current is a fraction of its value, so the code
  found would be wrong and would be held until the next reset.

Characteristics
---------------

.. list-table:: Characteristics, from the CI run of commit a76b710 on 2026-12-26 and, for the loop bench, its run on commit 4cda88e
   :header-rows: 1

   * - Figure
     - Limit
     - tt_3v3_27c
     - ss_3v0_m20c
     - ff_3v6_85c
     - Source
     - Bench
   * - DC gain
     - ≥ 75 dB
     - 102.17
     - 102.33
     - 100.32
     - extracted signal path
     - ac
   * - Unity-gain frequency
     - ≥ 20 MHz
     - 32.72
     - 28.78
     - 37.84
     - extracted signal path
     - ac
   * - Phase margin, gain 1
     - ≥ 55°
     - 87.1
     - 91.8
     - 82.1
     - extracted signal path
     - loop
   * - Common-mode loop margin (worse of rest and ±0.75 V)
     - ≥ 45°
     - 80.0
     - 81.7
     - 77.7
     - extracted signal path
     - loop
   * - V-to-I loop margin
     - ≥ 45°
     - 69.8
     - 71.1
     - 68.1
     - extracted signal path
     - loop
   * - Input noise at 100 kHz, amplifier
     - ≤ 18 nV/√Hz
     - 11.14
     - 10.59
     - 11.84
     - extracted signal path, .noise
     - noise
   * - Input noise at 100 kHz, at the pins
     - reported
     - 34.49
     - 33.01
     - 36.27
     - extracted signal path, .noise
     - noise
   * - Supply power
     - ≤ 4 mW at tt
     - 3.732
     -
     -
     - extracted signal path
     - power
   * - Start-up, 1 µs ramp (100 µs ramp: 0)
     - ≤ 5 µs
     - 0.32
     - 0.34
     - 0.33
     - extracted signal path
     - startup
   * - Start-up against the 2 µs aim, both ramps
     - ≤ 2 µs (project row)
     - 0.32
     - 0.34
     - 0.33
     - extracted signal path
     - startup
   * - Falls of the bias cell's start-up kick, each ramp
     - ≤ 1 (project row)
     - 1
     - 1
     - 1
     - extracted signal path
     - startup
   * - Trim DAC gate line at the first trial that can switch cells, worse ramp
     - ≤ 1 % (project row)
     - 0.0004
     - 0.0001
     - 0.010
     - extracted signal path
     - startup
   * - Input offset after trim, 10 samples each
     - ≤ 0.5 mV
     - 0.119 worst
     - 0.173 worst
     - 0.153 worst
     - extracted signal path
     - whole
   * - Calibration time from rst_n
     - ≤ 16 µs
     - 12.63
     - 12.63
     - 12.63
     - extracted signal path
     - whole
   * - Settling of a 1 V step to 0.1 %
     - ≤ 500 ns
     - 64.9
     - 100.5
     - 65.3
     - extracted signal path
     - whole
   * - Output common mode from vcm, 10 samples each
     - reported
     - −53.0 to +52.5 mV
     - −61.8 to +43.9 mV
     - −43.4 to +60.6 mV
     - extracted signal path
     - whole
   * - Trim DAC span, each direction, 10 samples each
     - ≥ 8 mV
     - 8.282 least
     - 8.370 least
     - 8.334 least
     - extracted signal path
     - dac
   * - Largest trim DAC step, 10 samples each
     - ≤ 0.3 mV
     - 0.2755 worst
     - 0.2803 worst
     - 0.2757 worst
     - extracted signal path
     - dac
   * - THD, 3 Vpp differential at 100 kHz, harmonics 2 to 9
     - ≤ −90 dBc (project row)
     - −98.0
     - −93.4
     - −101.4
     - extracted signal path
     - thd
   * - THD, 10 samples each at tt and ss
     - ≤ −90 dBc (project row)
     - −96.0 worst
     - −91.6 worst
     -
     - extracted signal path
     - thd
   * - PSRR at 100 kHz, 10 samples at tt
     - ≥ 50 dB (stretch)
     - 76.5 worst
     -
     -
     - extracted signal path
     - psrr
   * - Output swing at 3.0 V
     - ≥ 3 Vpp (stretch)
     - 3.684
     - 3.449
     - 3.641
     - extracted signal path
     - swing
   * - Settling of the 1 V step, model against transistors
     - ≤ 15 %
     - 1.45
     - 1.61
     - 0.07
     - model and extracted signal path
     - model
   * - Failed checks of the logic bench
     - 0
     - 0
     -
     -
     - RTL and model
     - logic
   * - Unknown output bits after reset
     - 0
     - 0
     -
     -
     - RTL
     - logic
   * - Routing violations of the logic
     - 0
     - 0
     -
     -
     - routed logic
     - flow
   * - Worst setup or hold slack of the logic, 5 % derate
     - ≥ 0 ns
     - 0.349 slow, 0.116 fast
     -
     -
     - routed logic
     - flow
   * - Violations of the kit's KLayout deck, density left to the chip
     - 0 (project row)
     - 0
     -
     -
     - routed logic
     - flow
   * - Current in power-down, avdd + dvdd + vcm pin, mean 1.0 to 1.5 µs after pd rises, still falling
     - ≤ 0.8 µA at tt (project row)
     - 0.365
     - 0.394
     - 0.594
     - extracted signal path
     - pd
   * - Logic's dvdd current in power-down, report_power
     - ≤ 0.2 µA (project row)
     - 0.083
     -
     -
     - routed logic
     - flow
   * - Wake-up to 0.1 %, 1 V at the pins
     - ≤ 2 µs (project row)
     - 0.248
     - 0.745
     - 0.177
     - extracted signal path
     - pd
   * - Input offset after wake-up, 10 samples at tt, nominal elsewhere
     - ≤ 0.5 mV (project row)
     - 0.119 worst
     - 0.135
     - 0.134
     - extracted signal path
     - pd
   * - Code after pd pulsed mid-calibration, steps from the uninterrupted code
     - ≤ 1 (project row)
     - 1
     - 0
     - 0
     - extracted signal path
     - pd_pulse
   * - Wake-up, model against transistors
     - ≤ 15 % (project row, pending)
     - 1.59
     - 11.84
     - 21.46 (missed)
     - model and extracted signal path
     - model

Offset before trim ranged from 0.26 to 1.80 mV over the 30 samples of the whole bench. THD is set
by HD3 at every corner (−98.0, −93.4 and −101.5 dBc nominal); mismatch brings HD2 up to −101.0 dBc
over the 10 samples at tt_3v3_27c and to −95.6 dBc over those at ss_3v0_m20c, whose worst sample
gives −91.6 dBc. Over CI's 10 samples the trim DAC's largest step lies 5.72σ of its spread from the
limit at ss_3v0_m20c and the span 4.35σ from its limit at tt_3v3_27c. These draws differ from those
of the 30-sample record on commit 0d065fb (6.2σ and 4.64σ), because the power-down devices changed
the netlist, and the record has not been rerun on this tree. The output common mode is the figure that the CMFB's ±0.75 V input range costs: its
transconductance is about 200 µS, so the mismatch of the mirrors around the tail moves the outputs
by about 20 mV sigma.

Compensation
------------

The nulling resistor is a PMOS in deep triode whose gate follows a replica of the output device, so
its resistance tracks 1/gm of the second stage. The table gives R_z and its product with gm2 of the
output device from the ac bench on the schematic of stage2, in the CI run of commit 69deac8 and the
crossings table, before stage2 was drawn. On the extracted stage2 alone, biased with 10 µA a branch,
the stage2 bench gives R_z·gm2 of 1.594, 1.761 and 1.491 (R_z of 1122, 1162 and 1140 Ω) at tt_3v3_27c,
ss_3v0_m20c and ff_3v6_85c, in the CI run of commit 383fb86.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_z (Ω)
     - R_z · gm2
   * - tt_3v3_27c
     - 1120
     - 1.594
   * - ss_3v0_m20c
     - 1275
     - 1.682
   * - ff_3v6_85c
     - 996
     - 1.523
   * - ss_3v0_85c
     - 1295
     - 1.599
   * - ff_3v6_m20c
     - 988
     - 1.633
   * - ff_3v0_85c
     - 1041
     - 1.566
   * - ff_wcs_3v3_27c
     - 1165
     - 1.572
   * - ss_bcs_3v3_27c
     - 1084
     - 1.638

R_z moves by ±13 % over the corners while R_z · gm2 stays within 1.52 to 1.68, so the zero stays
on the output pole.

Real-number model
-----------------

model/tatfda_model.sv holds the driver for a chip's simulations. It runs in Icarus and in Verilator
5 (``--binary --timing``), where ``make test-model`` checks that its top calibrates and steps alike.
``tatfda_model`` has the IP's pins and contains the calibration logic rtl/tatfda_cal.sv around
``tatfda_model_core``, the amplifier closed by its feedback network together with the trim DAC, the
calibration switches and the comparator. The parameter CORNER picks one of the three columns of the
table below.

.. list-table:: Ports of tatfda_model
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - inp, inn
     - input real
     - pins, in volts
   * - vcm
     - input real
     - common-mode reference
   * - outp, outn
     - output real
     - outputs, in volts, updated every STEP_NS (10 ps)
   * - clk, rst_n, pd
     - input logic
     - as on the IP
   * - trim[5:0], cal_done
     - output logic
     - as on the IP

The parameters OFFSET and COMPARATOR_OFFSET (volts) set the amplifier's input offset and the
comparator's offset. The core's variables ``offset`` and ``comparator_offset`` may also be changed
while a simulation runs.

The first stage drives the Miller capacitor with gm1·v_id, limited to ±I_tail by a tanh, against
the pole ω_u/A0 with ω_u = gm1/C_c. The second state follows the first through the output pole ω_p2
and the zero of C_c with the nulling resistor, whose time constant is C_c·(R_z − 1/gm2). Each summing
node has R_in from its pin, R_f ∥ C_f from its output and C_in to ground, and while cal is high both
are tied to vcm. The trim DAC adds V_u·(2c − 63) at the input, and −V_u more while shift is high,
where c is 8 times the number of unary cells on plus trim[2:0], so the logic's decode reaches the
DAC as it does on the chip. s_rst clears both states, the output common mode follows vcm with the
CMFB's bandwidth f_cm, and each output is limited to OUT_LOW and OUT_HIGH. The comparator samples outp − outn plus its offset on the rising
edge of comp_clk.

The core's bias_ok is low while its pd input (the logic's pd_analog) is high and rises START_US after
power-up or after pd falls. Until then the amplifier is off and each output follows its pin through
R_in + R_f against the common-mode sense divider R_CM to vcm, and the loop starts again from those
levels.

The model bench (``[[bench]] model``, bench/model.py) makes the parameters at each corner from the
transistors, with the extracted signal path and the schematics of the other blocks. The open-loop response
of the ac bench gives A0 and, fitted from a decade below to twice the crossover, ω_u and ω_p2. R_z and
gm2 come from the second stage alone on the bias cell's vbn, read by the stage2 bench's measure, C_c and C_f from one capacitor of each size alone, f_cm from the
output common mode against vcm, V_u from codes 0 and 63, the slew rate from a 2 V step (I_tail is that
rate times C_c), and the output limits from a 4 V step at the pins. C_in is then fitted so that the
model's closed-loop response matches the transistors' from 1 MHz to the crossover. The same 1 V step,
with 100 Ω sources and a 1 ns edge, is run on the model in Icarus and on the transistors, and the
bench prints both settling times to 0.1 % and settle_error_pct.
A third transistor run holds the amplifier in power-down at code 32 with 1 V at the pins and wakes
it. The outputs' level in power-down against the pins gives R_CM, and bias_ok's rise after pd falls
gives START_US. The model is woken the same way, and the bench prints both wake-up times to 0.1 % of
the output's final value and wake_error_pct.

.. list-table:: Model parameters, written by ``make model-params`` run on commit 94b0b4d, before stage2 and the feedback network were drawn; model/tatfda_model_params.svh was rewritten on commit 091c486 with both extracted, and this table has not been redrawn from it
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt_3v3_27c
     - ss_3v0_m20c
     - ff_3v6_85c
   * - A0_DB
     - open-loop DC gain (dB)
     - 102.2
     - 102.3
     - 100.3
   * - GM1
     - first-stage transconductance, ω_u·C_c (mS)
     - 1.484
     - 1.338
     - 1.63
   * - CC
     - Miller capacitor (pF)
     - 8.005
     - 8.803
     - 7.207
   * - GM2
     - output device transconductance (mS)
     - 1.423
     - 1.32
     - 1.53
   * - R_Z
     - nulling resistor (Ω)
     - 1120
     - 1275
     - 996
   * - F_P2
     - output pole (MHz)
     - 62.87
     - 58.16
     - 67.24
   * - I_TAIL
     - current that slews C_c (µA)
     - 238.1
     - 178
     - 321.8
   * - V_U
     - trim DAC unit at the input (mV)
     - 0.1332
     - 0.1352
     - 0.1337
   * - OUT_HIGH
     - highest output (V)
     - 3.243
     - 2.952
     - 3.525
   * - OUT_LOW
     - lowest output (V)
     - 0.1177
     - 0.1353
     - 0.108
   * - F_CM
     - common-mode bandwidth (MHz)
     - 2.428
     - 1.892
     - 3.171
   * - C_F
     - feedback capacitor (pF)
     - 0.4011
     - 0.4409
     - 0.3614
   * - C_IN
     - summing-node capacitance (pF)
     - 0.8228
     - 0.9564
     - 0.7136
   * - START_US
     - pd falling to bias_ok (µs), from the wake-up run, written on commit adfb90c
     - 0.1059
     - 0.1663
     - 0.0703
   * - R_CM
     - output to vcm through the sense divider (kΩ), from the outputs in power-down, written on
       commit adfb90c
     - 45.65
     - 45.22
     - 45.74

Calibration logic
-----------------

rtl/tatfda_cal.sv runs at 4 MHz with an asynchronous, active-low rst_n behind a two-stage reset
synchroniser, and bias_ok and pd each behind a two-stage synchroniser. Every flip-flop runs on a
clock gated by the kit's sg13g2_lgcp_1, which stops once pd is seen and opens again as soon as pd
falls, so in power-down only the gate is clocked. pd, or a fall of bias_ok once seen, sets the abort flag at once during
calibration. The flag holds the search in its reset state, and pd_analog = pd OR abort powers the
analog down, so no decision is taken while the bias collapses. It clears on the first clock edge
that sees pd low through the synchroniser, and the search then waits for bias_ok afresh and starts
from the first bit. After cal_done, pd no longer sets the flag, so pd_analog follows pd directly.
Every other output comes straight from a flip-flop, because the outputs drive analog switches and
the comparator clock through level shifters. The flow folder places and routes it with the kit's stock OpenROAD flow (``make flow``),
which repairs setup and hold at the slow and fast corners. Each corner is then timed alone on the
routed layout with its own extraction (RC scaled by 1.11 at the slow and 0.89 at the fast corner,
an approximation of the kit's spread) and 5 % early and late derates on cells and nets.

.. list-table:: Timing budgets of the logic's ports
   :header-rows: 1

   * - Port
     - Budget
     - Reason
   * - clk
     - 250 ns, uncertainty 0.2 ns setup and 0.05 ns hold
     - 4 MHz calibration clock
   * - dout
     - arrives 2 to 25 ns after the clock edge
     - comp_clk leaves within 10 ns, then 5 ns in the level shifter and 10 ns in the comparator and
       its latch
   * - rst_n, bias_ok, pd
     - 10 ns to the first synchroniser stage and to the abort flag, no hold or removal check
     - asynchronous, synchronised by two flip-flops
   * - trim, cal, s_rst, shift, comp_clk, cal_done
     - settled within 10 ns of the clock edge, 20 fF each
     - level shifters to avdd, which sample nothing
   * - pd_analog
     - within 10 ns of pd, or of the clock edge that clears the abort flag, 20 fF
     - level shifter to avdd

The logic's bench (bench/tatfda_cal_tb.sv, 36 cases in tests/cases) drives the RTL around the
model's core: calibration from reset over the span, near each decision threshold and beyond the span,
comparator offsets of ±15 mV, rst_n asserted at eight points of a calibration, bias_ok arriving 12
and 30 µs late, and the comparator held at either level. It checks each kept bit against the model's
own decision, the residual, the number and spacing of the strobes, cal_done rising once with cal,
shift and s_rst low, and the calibration time (14.24 µs from rst_n with bias_ok 2 µs after it).
pd 10 ns, one and two clock cycles wide is placed at three points in every cycle from the wait for
bias_ok to the first decision and from the last bit's reset to cal_done, bias_ok is lost at five
points, pd is held through the release of rst_n, and pd comes after cal_done. The model's bias_ok
falls with pd_analog, so each case checks that pd_analog follows pd at once, that no strobe comes
while the analog is down, that the search starts again from the first bit, and that cal_done rises
once, on a complete search, with the code the decisions give. The
reset test (bench/tatfda_cal_reset_tb.sv) starts every register unknown, drives the inputs from
unknown, and counts unknown output bits at every clock edge and output change from two clocks after
rst_n falls, through a whole calibration, also with pd high from time zero and with rst_n asserted
in power-down after a calibration, where the code must return to 32. With rst_n low from time zero, as the d_cosim harness of
the whole bench gives it, Icarus sees no falling edge, so the outputs stay unknown until the first
rising clock edge (125 ns), which clears the reset synchroniser and resets every flip-flop.

In the CI run of commit a76b710, synthesis gave 163 cells (2705 µm²), and the routed logic takes
3041 µm² of standard cells at 35 % utilisation in a die 130 µm square. The router reported no
violation. The worst setup slack is 7.91 ns at the slow corner and 9.03 ns at the fast one, set by
the output budget, and the worst hold slack is 0.349 and 0.116 ns, which are the rows' figures.
The router skips the LEF58 enclosure rules of the contacts and vias (warning DRT-0349), so the flow
script also runs the kit's KLayout deck, main and extra rules on one thread, on the routed GDS and
prints its violations (klayout_drc_violations). Metal density is left out, because it is judged on
the chip once filled. LVS is not run, because the flow's own LVS fails as installed. The script then
reads the logic's power in power-down with report_power on the routed layout at the typical library,
with pd and rst_n high, the other inputs still, the clock running and the gate closed, and prints
the dvdd current it implies (pd_logic_current_ua), 0.083 µA.

Layout
------

The first stage is drawn by layout/tatfda_stage1.tcl in Magic from the kit's device generators: the
input pair as two rows, ABBA over BAAB, between dummies, the CMFB pairs alike, cascodes and loads
mirrored about the centre line, guard rings and substrate ties. It measures 71 µm by 204 µm.

.. image:: stage1_layout.png

stage2 (layout/tatfda_stage2.tcl) has the two PMOS output devices and the NMOS sinks mirrored about
the centre line with a dummy at each end, the triode nulling devices beside the replica that sets
their gate, and the two 73 µm Miller capacitors side by side above them. It measures 150 µm by 120 µm.

.. image:: stage2_layout.png

The feedback network (layout/tatfda_feedback.tcl) is one row of 16 rppd segments of 2.5 kΩ in the
order A B C D D C B A A B C D D C B A (R_in of each side, then R_f of each side), so the four
resistors share one centroid, with two dummies at each end, a substrate ring, and C_f of each side
above the row. It measures 62 µm by 60 µm.

.. image:: feedback_layout.png

Each drawn block passes the kit's DRC deck and LVS in its own configuration, and layout/rules.py
measures LU.b and the wide-metal spacing on each.

Offset and noise are stated at the amplifier's own input, as for fully differential amplifiers. At the
IP's pins the output offset is twice the input offset (offset_out_mv), and the four 10 kΩ resistors
add their noise (noise_closed_nv).

Notes
-----

- The kit's HV MOS models carry safe-operating-area limits of 3.0 V with the check switched off.
  Outside start-up and the wake-up from power-down no device sees more than avdd, which exceeds
  3.0 V at 3.3 and 3.6 V.
- bias_ok is taken from the bias cell's detector, the reference current and a supply check, so on a
  slow supply ramp it rises while avdd is still rising (23 µs before the end of a 100 µs ramp at
  tt_3v3_27c). Calibration waits for rst_n as well.
- The bias cell's start-up kick stops once the reference current passes 21 to 38 % of its final
  value and comes back only below about a fifth of it, so it falls once on a rising supply however
  slow, and restarts the core if the current is lost later.
- A lone rppd resistor gives 1.000 of √(4kTR) in ``.noise`` at every corner and crossing.
- The trim DAC's gate line is driven by a source follower from its reference. After a 1 µs ramp it
  is within 0.015 % of its final current 12 clock cycles after bias_ok, the first trial that can
  switch cells, at every corner and crossing (startup bench).
- During start-up the trim DAC's cell nodes rise up to 8.7 V above avdd in simulation, for about
  0.3 µs, while the gate line comes up and the NMOS steering switches cannot pull them down. This
  exceeds the HV devices' 3.0 V limits and is an open item of the design. The wake-up from
  power-down lifts them the same way, to 9.1 V with avdd at 3.0 V, 0.45 µs after pd falls (a copy of
  the pd bench's run at ss_3v0_m20c with the cell nodes saved, extracted signal path, nominal
  devices, commit 4cda88e).

Curves
------

The curves were drawn by doc/plots.py in ``make plots`` on the tree of commit b54bb63, with the
signal path extracted and the other blocks as schematics, so the trim DAC is the segmented one.
``make plots`` runs the ac and model benches at the three corners and the dac and whole benches at
tt_3v3_27c. The step is the model bench's 1 V step on the transistors and on the model, with each
output's distance from its own final value below. The nulling resistor is R_z beside 1/gm2 of the
output device at each corner, which ``make plots`` now takes from the model bench's second-stage
runs. The model's settling over step amplitude and its trim search over the whole span are in the
records on the model.

.. image:: open_loop.png
.. image:: step.png
.. image:: dac.png
.. image:: nulling_resistor.png
.. image:: whole.png
