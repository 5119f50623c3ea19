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
