# tatfda

tatfda is a fully differential driver amplifier for a 12-bit, 1 MS/s SAR ADC on IHP SG13G2, built
from sg13_hv MOS, rppd resistors and cap_cmim capacitors. It runs from 3.0 to 3.6 V and −20 to 85 °C,
drives 2 pF per side at a closed-loop gain of −1, and removes its own input offset at start-up with a
6-bit trim DAC set by a binary search.

The amplifier is a telescopic cascode with an NMOS input pair followed by a PMOS common-source stage
on each side. Its Miller capacitors are nulled by PMOS devices held in deep triode, whose gate comes
from a replica of the second stage, so the zero follows 1/gm of the output stage over process, supply
and temperature. A beta-multiplier reference biases it, two source-coupled pairs set the output common
mode to vcm, and a StrongARM comparator reads the open-loop amplifier during calibration.

```
 inp, inn --R_in--s_in--+--[tatfda_amplifier]--+--> outp, outn (2 pF each, to the ADC)
                        |                      +--> tatfda_comparator --> dout --+
               vcm--s_cm+--s_fb--R_f || C_f----+                                 |
                                                                                  v
 clk, rst_n --> tatfda_cal (SystemVerilog) --> level shifters --> s_in, s_fb, s_cm, s_rst,
                                                                  trim[5:0], shift, comparator clock
 tatfda_amplifier: tatfda_bias -> tatfda_stage1 (cmfb, trim dac) -> tatfda_stage2 (Cc, triode R_z)
```

## Results

Figures are from ngspice with the kit's corner models. The first stage is simulated from its layout,
extracted by Magic (capacitance only, through `signoff extract`); every other block is its schematic.
signoff's table calls every row "met on the schematic", because the other blocks are schematics. The
model's rows compare the real-number model in Icarus with those transistors, the logic's rows come
from Icarus on the RTL and the model, and the flow's from the routed logic.

| Figure | Limit | tt_3v3_27c | ss_3v0_m20c | ff_3v6_85c | Bench |
|---|---|---|---|---|---|
| DC gain | ≥ 75 dB | 102.17 | 102.33 | 100.30 | ac |
| Unity-gain frequency | ≥ 20 MHz | 32.71 | 28.75 | 37.70 | ac |
| Nulling resistor rz_ohm | reported | 1120 Ω | 1275 Ω | 996 Ω | ac |
| rz_ohm × gm of the output device (rz_gm2) | reported | 1.594 | 1.682 | 1.523 | ac |
| Phase margin, gain 1 | ≥ 55° | 105.8 | 109.0 | 102.3 | loop |
| Common-mode loop margin (worse of rest and ±0.75 V) | ≥ 45° | 81.7 | 83.4 | 79.4 | loop |
| V-to-I loop margin | ≥ 45° | 69.8 | 71.1 | 68.1 | loop |
| Input noise at 100 kHz, amplifier | ≤ 18 nV/√Hz | 11.14 | 10.59 | 11.84 | noise |
| Input noise at 100 kHz, at the pins | reported | 34.49 | 33.01 | 36.27 | noise |
| Lone rppd against √(4kTR) | 0.9 to 1.1 (project row) | 1.000 | 1.000 | 1.000 | noise |
| Supply power | ≤ 4 mW at tt | 3.674 |  |  | power |
| Start-up, 1 µs ramp (100 µs ramp: 0) | ≤ 5 µs | 0.96 | 1.36 | 0.67 | startup |
| Input offset after trim, 10 samples each | ≤ 0.5 mV | 0.124 worst | 0.144 worst | 0.130 worst | whole |
| Input offset before trim, 10 samples each | reported | 0.30 to 1.45 | 0.28 to 1.46 | 0.32 to 1.43 | whole |
| Calibration time from rst_n | ≤ 16 µs | 12.63 | 12.63 | 12.63 | whole |
| Settling of a 1 V step to 0.1 %, nominal | ≤ 500 ns | 66.0 | 100.6 | 64.0 | whole |
| Settling to the output's own final value, 10 samples each | reported | 61.6 to 69.4 | 95.3 to 104.2 | 62.8 to 65.2 | whole |
| Closed-loop gain error, 10 samples each | reported | −0.117 to +0.066 % | −0.118 to +0.075 % | −0.119 to +0.063 % | whole |
| Output common mode from vcm, nominal | reported | −2.5 mV | −12.1 mV | +8.0 mV | whole |
| Output common mode from vcm, 10 samples each | reported | −20.7 to +55.8 mV | −30.1 to +46.9 mV | −10.4 to +64.4 mV | whole |
| Trim DAC span, each direction, nominal | ≥ 8 mV | 8.389 | 8.519 | 8.423 | dac |
| Largest trim DAC step, nominal | ≤ 0.3 mV | 0.2666 | 0.2707 | 0.2677 | dac |
| Trim DAC span, 10 samples each | ≥ 8 mV (project row) | 8.107 least | 8.200 least | 8.170 least | dac |
| Largest trim DAC step, 10 samples each | ≤ 0.3 mV (project row) | 0.2892 worst | 0.2961 worst | 0.2868 worst | dac |
| Smallest trim DAC step, 10 samples at tt | ≥ 0 mV | 0.2420 |  |  | dac |
| PSRR at 100 kHz, 10 samples at tt | ≥ 50 dB (stretch) | 85.4 worst |  |  | psrr |
| Output swing at 3.0 V | ≥ 3 Vpp (stretch) | 3.684 | 3.489 | 3.641 | swing |
| Start-up with the pins at 0 V until the amplifier is up | ≤ 5 µs (project row) | 0 | 0 | 0 | startup_late |
| Settling of the 1 V step, model against transistors | ≤ 15 % | 1.78 | 1.46 | 1.19 | model |
| Settling of the 1 V step, model and transistors | reported | 70.2 and 68.9 ns | 101.0 and 102.5 ns | 61.7 and 62.4 ns | model |
| Failed checks of the logic's bench around the model | 0 | 0 |  |  | logic |
| Unknown output bits after reset in Icarus | 0 | 0 |  |  | logic |
| Routing violations of the logic | 0 | 0 |  |  | flow |
| Worst setup or hold slack of the logic, slow and fast corners, 5 % derate | ≥ 0 ns | 0.378 slow, 0.128 fast |  |  | flow |

The nominal step settles in 64 to 101 ns. settle_ns reads the output against −1 times the change at
the pins, so a sample whose feedback resistors leave more than 0.1 % of gain error prints the end of
its window, 1500 ns (1 of 10 samples at tt_3v3_27c and 2 of 10 at ss_3v0_m20c); settle_final_ns
reads the same step against the output's own final value. The settling rows are nominal. The
output common mode under mismatch is the cost of the CMFB's ±0.75 V input range (see the design
failures). In the known-offset case of signoff/tatfda_r1.toml (schematics, +1.26 mV on the inp
device, tt_3v3_27c) the offset after trim is 0.067 mV.

The drawn first stage (signoff/tatfda_stage1.toml) passes DRC in the kit's KLayout deck and LVS, and
its gain-bandwidth into o1, biased with 10 µA a branch and loaded as by the second stage, is
27.5 MHz at tt_3v3_27c, 26.8 MHz at ss_3v0_m20c and 27.2 MHz at ff_3v6_85c (at least 22 MHz). The
layout measures 71 µm by 204 µm (14,699 µm²); doc/stage1_layout.png shows it.

The model bench runs the same 1 V step on the model and on the transistors, from 100 Ω sources with a
1 ns edge, at trim code 32 and without the logic, so its transistor figure is close to but not the
whole bench's settle_final_ns. Each configuration ends in SIGNOFF PASS, and the four planted faults
are caught: the logic's polarity slip gives 340 failed checks, the misplaced C_f 16 to 29.5 % of
model disagreement, the swapped DAC bit a span of −0.13 mV, and the drain short an LVS mismatch.

All figures are from the CI run of commit 69deac8 on 2026-12-25 (`HOME=$(mktemp -d) CI=true bash
.ci/run` on a fresh clone, which runs `signoff run` on each configuration in `make -j4 check`, 28 min
32 s on 8 cores). The CI run of commit 0789cdc gave the same figures. The crossings of the specification's ranges are in doc/crossings.rst, and the
records on the model (trim search over the span, settling over amplitude) in doc/records.rst. The
full table of every row at every corner is written by each signoff run to
`build/signoff/tatfda/spec/table.md`. signoff/pending lists what is not met or not built, and holds no
row now.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the logic, draws the layouts and runs the whole bench at tt_3v3_27c, printing its figures |
| `make layout` | runs each script in layout/ (stage1, stage2, the feedback network) in Magic, which writes build/layout/CELL.gds |
| `make rules` | measures LU.b and the wide-metal spacing on each drawn block with layout/rules.py |
| `make check` | runs `signoff run` on each configuration in signoff/, the rule script on each drawn block, then the project's own tests |
| `make plots` | reruns ac and model at the three corners and dac and whole at tt_3v3_27c, and redraws the datasheet's curves (installs matplotlib with pip if it is missing) |
| `make layout-png` | redraws the pictures of the drawn blocks (doc/stage1_layout.png and the others) with KLayout |
| `make flow` | places and routes the calibration logic with the stock OpenROAD flow and prints its violations and slack |
| `make model-params` | runs the model bench at the three corners and rewrites model/tatfda_model_params.svh from it |
| `make record-step` | settles the model over step amplitudes at each corner, with the parameters of the last `make model-params` |
| `make record-search` | runs the trim search around the model over ±9 mV in steps of V_u/8 at each corner's table (about 21 CPU minutes each) |
| `make record-dac` | runs the dac bench nominal and with 30 mismatch samples at each corner and prints the mean, sigma and worst of the step and span (93 runs of 1 to 4 CPU minutes; `JOBS=N` sets the parallel runs, 2 by default) |
| `make logic` | runs the logic's bench around the model and its reset test |

`.ci/run` installs what is missing, calls `make -j4 check` and prints `signoff/pending`.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/tatfda.toml | models | every locked row and the project's own rows, with stage1 extracted from its layout and the other blocks as schematics, the model, logic and flow commands, and the planted trim DAC, feedback capacitor and logic faults |
| signoff/tatfda_r1.toml | models | the known-offset case (+1.26 mV on the inp device), on the schematics, because the extracted stage1 splits that device into fingers under other names |
| signoff/tatfda_stage1.toml | analog | DRC and LVS of stage1, its gain-bandwidth into o1 on the extracted netlist, and the planted layout fault |
| signoff/tatfda_stage2.toml | analog | DRC and LVS of stage2, and R_z·gm2 of its output device on the extracted netlist |
| signoff/tatfda_feedback.toml | analog | DRC and LVS of the feedback network, its feedback factor at 30 MHz on the extracted netlist, and the planted C_f fault in both views |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with d_cosim and Icarus (ivlng) | every bench |
| xschem | netlists of the leaf cells |
| Magic 8.3 | the layouts of stage1, stage2 and the feedback network, from the kit's device generators |
| KLayout (the klayout module of `$PYTHON_EXE`) | the rule script and the layout's picture |
| Icarus Verilog 13 | the calibration logic, in d_cosim and in its testbenches, and the real-number model |
| Verilator 5 | the real-number model's top, built with `--binary --timing` in `make test-model` |
| Yosys, OpenROAD and the OpenROAD flow scripts (`$FLOW_HOME`) | the logic's synthesis, place and route, and timing at the slow and fast corners |
| Python 3 | the schematic generators, the model bench, the measure tests and the dac record; matplotlib for `make plots` only |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| inp, inn | input | analog | differential input, common mode 1.5 V |
| outp, outn | output | analog | to the ADC, 2 pF per side, common mode set by vcm |
| vcm | input | analog | 1.5 V reference; it feeds the trim DAC's divider (6 µA), the CMFB's sense dividers (their differential currents cancel) and gates |
| clk | input | dvdd | 4 MHz calibration clock |
| rst_n | input | dvdd | active low; release it only once avdd, dvdd and vcm are all within range, because calibration runs once and holds its code |
| cal_done | output | dvdd | high once the trim code is final |
| trim[5:0] | output | dvdd | the code found, for test |
| avdd, dvdd, avss | supply | | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and the scripts that write the two generated ones |
| layout | the Magic scripts of the drawn blocks, the rule script and the picture script |
| netlist | tatfda_amplifier.spice and tatfda_analog.spice, the SPICE above the leaves |
| rtl | tatfda_cal.sv |
| model | the real-number model, its per-corner table and the table's generator |
| flow | the logic's configuration, constraints and run script for the stock OpenROAD flow |
| bench | ngspice decks, the logic harness, the model bench, the logic's testbenches |
| signoff | configuration, locked limits, pending list |
| doc | datasheet, design review, design failures, crossings, benchmarks |
| tests | cases, the measure, model and rule script tests, and the planted faults |
