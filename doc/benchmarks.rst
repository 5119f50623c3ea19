Benchmarks
==========

Analysis time of one run of each bench at tt_3v3_27c, as ngspice's ``rusage time`` prints it in
signoff's run logs (build/signoff/tatfda/spec/BENCH/RUN/run.log) of the CI run of commit 9513ba2 on
2026-12-25. Each run is one ngspice process on one thread, with the first stage extracted from its
layout, and the runs shared the machine's 8 cores with each other.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Seconds
     - Runs in a full signoff run
   * - ac
     - tt_3v3_27c
     - 9
     - 3
   * - loop
     - tt_3v3_27c
     - 123
     - 3
   * - noise
     - tt_3v3_27c
     - 32
     - 3
   * - power
     - tt_3v3_27c
     - 11
     - 1
   * - startup
     - tt_3v3_27c, ramp_us = 1
     - 14
     - 6
   * - startup
     - tt_3v3_27c, ramp_us = 100
     - 106
     - (of the 6)
   * - startup_late
     - tt_3v3_27c
     - 37
     - 3
   * - dac
     - tt_3v3_27c
     - 61
     - 3 + 30 samples, and 3 for the planted fault
   * - dac
     - tt_3v3_27c, sample 1
     - 122
     - (of the 30)
   * - whole
     - tt_3v3_27c
     - 145
     - 3 + 30 samples
   * - whole
     - ss_3v0_m20c
     - 188
     - (of the 3)
   * - whole_r1
     - tt_3v3_27c
     - 120
     - 1, in signoff/tatfda_r1.toml
   * - swing
     - tt_3v3_27c, vdd = 3.0
     - 89
     - 3
   * - psrr
     - tt_3v3_27c, sample 1
     - 18
     - 10 samples
   * - stage1
     - tt_3v3_27c
     - under 5
     - 3, in signoff/tatfda_stage1.toml
   * - model (open loop and closed loop)
     - tt_3v3_27c
     - 8 and 47
     - 3, and 3 for the planted feedback fault
   * - model (open loop and closed loop)
     - ss_3v0_m20c
     - 11 and 50
     - (of the 3)
   * - logic (Icarus, wall time)
     - one run
     - 27
     - 1, and 1 for the planted logic fault
   * - flow (OpenROAD, wall time)
     - one run
     - 65
     - 1

The 98 runs of signoff/tatfda.toml's spec check took 162 CPU minutes together. The dac bench now
sweeps the 64 codes as operating points of one DC sweep, in Gray order so that one steering pair
flips at a time, where it counted them in a 27 µs transient. That took 117 s at tt_3v3_27c on the
schematic stage1, and the sweep takes 61 s on the extracted one, whose extra nodes slow every bench:
the whole bench went from 115 s to 145 s. The budget of 30 s for a dac run is not met.

The model, logic and flow rows are from the CI run of commit 69deac8. The other rows are from the
run of commit 9513ba2; in the run of commit 69deac8, where the tests ran beside them, they took up
to 15 % longer (loop 141 s at tt_3v3_27c, whole 211 s at ss_3v0_m20c). The model bench's closed-loop
run finds its operating points by transient at once, because gmin and source stepping always fail on
this loop, which took that run from 87 s to 41 s at tt_3v3_27c when its deck was run alone. A model
run then takes 55 to 61 s against the plan's budget of 60 s.

``HOME=$(mktemp -d) CI=true bash .ci/run`` on a fresh clone took 28 min 32 s of wall time on this
machine's 8 cores for commit 69deac8, which runs ``make -j4 check`` so that the tests and the rule
script run beside signoff, against the aim of 30 minutes. With ``make check`` and the tests after
signoff, commit 0789cdc took 30 min 47 s, and commit 9513ba2, before the model, logic and flow
benches, 28 min 23 s (173 min of user time).
The run of the commit before, whose dac, psrr and every other bench shunted each node through 1 TΩ,
took 33 min 57 s, because that option made the loop bench's operating points slower (586 s at
tt_3v3_27c). On 2 cores the same work would take about 90 minutes.
