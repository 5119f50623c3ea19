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
                                                                  trim[2:0], seven unary cells,
                                                                  shift, comparator clock
 tatfda_amplifier: tatfda_bias -> tatfda_stage1 (cmfb, trim dac) -> tatfda_stage2 (Cc, triode R_z)
```

## Results

Figures are from ngspice with the kit's corner models. stage1, stage2 and the feedback network are
simulated from their layouts, extracted by Magic (capacitance only, through `signoff extract`); every
other block (bias, trim DAC, switches, comparator, level shifters) is its schematic, so signoff's
table calls every row "met on the schematic". The model's rows compare the real-number model in
Icarus with those transistors, the logic's rows come from Icarus on the RTL and the model, and the
flow's from the routed logic.

| Figure | Limit | tt_3v3_27c | ss_3v0_m20c | ff_3v6_85c | Bench |
|---|---|---|---|---|---|
| DC gain | ≥ 75 dB | 102.17 | 102.33 | 100.32 | ac |
| Unity-gain frequency | ≥ 20 MHz | 32.72 | 28.78 | 37.84 | ac |
| Nulling resistor rz_ohm | reported | 1120 Ω | 1275 Ω | 995 Ω | ac |
| Phase margin, gain 1 | ≥ 55° | 87.1 | 91.8 | 82.1 | loop |
| Common-mode loop margin (worse of rest and ±0.75 V) | ≥ 45° | 80.0 | 81.7 | 77.7 | loop |
| V-to-I loop margin | ≥ 45° | 69.8 | 71.1 | 68.1 | loop |
| Input noise at 100 kHz, amplifier | ≤ 18 nV/√Hz | 11.14 | 10.59 | 11.84 | noise |
| Input noise at 100 kHz, at the pins | reported | 34.49 | 33.01 | 36.27 | noise |
| Lone rppd against √(4kTR) | 0.9 to 1.1 (project row) | 1.000 | 1.000 | 1.000 | noise |
| Supply power | ≤ 4 mW at tt | 3.732 |  |  | power |
| Start-up, 1 µs ramp (100 µs ramp: 0) | ≤ 5 µs | 0.32 | 0.34 | 0.33 | startup |
| Start-up against the 2 µs aim, both ramps | ≤ 2 µs (project row) | 0.32 | 0.34 | 0.33 | startup |
| Falls of the bias cell's start-up kick, each ramp | ≤ 1 (project row) | 1 | 1 | 1 | startup |
| Trim DAC gate line at the first trial that can switch cells, worse ramp | ≤ 1 % (project row) | 0.0004 | 0.0001 | 0.010 | startup |
| Input offset after trim, 10 samples each | ≤ 0.5 mV | 0.119 worst | 0.173 worst | 0.153 worst | whole |
| Input offset before trim, 10 samples each | reported | 0.29 to 1.79 | 0.26 to 1.78 | 0.34 to 1.80 | whole |
| Calibration time from rst_n | ≤ 16 µs | 12.63 | 12.63 | 12.63 | whole |
| Settling of a 1 V step to 0.1 %, nominal | ≤ 500 ns | 64.9 | 100.5 | 65.3 | whole |
| Settling to the output's own final value, 10 samples each | reported | 59.1 to 68.8 | 93.4 to 104.1 | 64.3 to 66.7 | whole |
| Closed-loop gain error, 10 samples each | reported | −0.148 to +0.234 % | −0.182 to +0.209 % | −0.143 to +0.238 % | whole |
| Output common mode from vcm, nominal | reported | −2.8 mV | −12.5 mV | +7.6 mV | whole |
| Output common mode from vcm, 10 samples each | reported | −53.0 to +52.5 mV | −61.8 to +43.9 mV | −43.4 to +60.6 mV | whole |
| Trim DAC span, each direction, nominal | ≥ 8 mV | 8.416 | 8.538 | 8.432 | dac |
| Largest trim DAC step, nominal | ≤ 0.3 mV | 0.2674 | 0.2713 | 0.2678 | dac |
| Trim DAC span, 10 samples each: least, and mean − limit in σ | ≥ 8 mV (project row) | 8.282, 4.35σ | 8.370, 4.86σ | 8.334, 5.37σ | dac |
| Trim DAC span, 30 samples each (make record-dac): least, and mean − limit in σ | ≥ 8 mV | 8.171, 4.64σ | 8.257, 5.17σ | 8.237, 5.74σ | dac |
| Largest trim DAC step, 10 samples each: worst, and limit − mean in σ | ≤ 0.3 mV (project row) | 0.2755, 7.4σ | 0.2803, 5.72σ | 0.2757, 8.09σ | dac |
| Largest trim DAC step, 30 samples each (make record-dac): worst, and limit − mean in σ | ≤ 0.3 mV | 0.2796, 8.2σ | 0.2843, 6.2σ | 0.2799, 8.7σ | dac |
| Smallest trim DAC step, 10 samples at tt | ≥ 0 mV | 0.2568 |  |  | dac |
| THD, 3 Vpp differential at 100 kHz, nominal | ≤ −90 dBc (project row) | −98.0 | −93.4 | −101.4 | thd |
| THD, 10 samples each at tt and ss (HD2 at most −101.0 and −95.6, HD3 at most −97.6 and −93.0) | ≤ −90 dBc (project row) | −96.0 worst | −91.6 worst |  | thd |
| PSRR at 100 kHz, 10 samples at tt | ≥ 50 dB (stretch) | 76.5 worst |  |  | psrr |
| Output swing at 3.0 V | ≥ 3 Vpp (stretch) | 3.684 | 3.449 | 3.641 | swing |
| Start-up with the pins at 0 V until the amplifier is up | ≤ 5 µs (project row) | 0 | 0 | 0 | startup_late |
| Settling of the 1 V step, model against transistors | ≤ 15 % | 1.45 | 1.61 | 0.07 | model |
| Failed checks of the logic's bench around the model | 0 | 0 |  |  | logic |
| Unknown output bits after reset in Icarus | 0 | 0 |  |  | logic |
| Routing violations of the logic | 0 | 0 |  |  | flow |
| Worst setup or hold slack of the logic, slow and fast corners, 5 % derate | ≥ 0 ns | 0.349 slow, 0.116 fast |  |  | flow |
| Violations of the kit's KLayout deck on the routed logic, density left to the chip | 0 (project row) | 0 |  |  | flow |
| Current in power-down, avdd + dvdd + vcm pin, transistors, mean 1.0 to 1.5 µs after pd rises, still falling | ≤ 0.8 µA at tt (project row; reported elsewhere) | 0.365 | 0.394 | 0.594 | pd |
| Logic's dvdd current in power-down, report_power, typical library | ≤ 0.2 µA (project row) | 0.083 |  |  | flow |
| Wake-up from pd falling, output within 0.1 %, 1 V at the pins | ≤ 2 µs (project row) | 0.248 | 0.745 | 0.177 | pd |
| Input offset after wake-up on the kept code, 10 samples at tt, nominal elsewhere | ≤ 0.5 mV (project row) | 0.119 worst | 0.135 | 0.134 | pd |
| Code and cal_done kept through power-down | 1 (project row) | 1 | 1 | 1 | pd |
| Code after pd pulsed mid-calibration, steps from the uninterrupted code | ≤ 1 (project row) | 1 | 0 | 0 | pd_pulse |
| Calibration completes after that pulse, cal_done low until then | 1 (project row) | 1 | 1 | 1 | pd_pulse |
| Wake-up, model against transistors | ≤ 15 % (project row, pending) | 1.59 | 11.84 | 21.46 missed | model |

The trim DAC decodes bits 3 to 5 into seven unary cells of 8 units. ``make record-dac`` with 30
samples a corner on commit 0d065fb put the least span 4.64σ from its limit at tt_3v3_27c and the
largest step 6.21σ from its limit at ss_3v0_m20c (the records). The power-down devices changed the
netlist, so CI's 10 samples are now other draws, and they put the least span 4.35σ from its limit at
tt_3v3_27c. The 30-sample record has not been rerun on this tree. The bias cell's start-up kick falls
exactly once on either ramp at every corner, and the DAC's gate line is within 0.01 % of its final
value at the first trial that can switch cells. During start-up, though, the DAC's cell nodes rise up
to 8.7 V above avdd in simulation, lifted by the channel charge of the units while no NMOS steering
switch can pull them down, and one mismatch sample's slow ramp stops there. That is open (design
failures, signoff/pending).

In power-down the part draws 0.365 µA at tt_3v3_27c from avdd, dvdd and the vcm pin together (mean
1.0 to 1.5 µs after pd rises, still falling), and the routed logic 0.083 µA more from dvdd with its
clock stopped behind the kit's clock gate. Wake-up to 0.1 % with 1 V at the pins takes 0.25, 0.75
and 0.18 µs at the three corners, and power-down moves the offset on the kept code by less than
0.1 µV in every run. The model's wake-up misses its 15 % row at
ff_3v6_85c (21.5 %), where the transistors' bias and the DAC's V-to-I loop leave a slow 2 mV tail
that the model lacks. It is pending after three attempts (design failures).

The nominal step settles in 65 to 101 ns. settle_ns reads the output against −1 times the change at
the pins, so a sample whose feedback resistors leave more than 0.1 % of gain error prints the end of
its window, 1500 ns; settle_final_ns reads the same step against the output's own final value. The
settling rows are nominal. The output common mode under mismatch is the cost of the CMFB's ±0.75 V
input range (see the design failures). THD is limited by HD3 at every corner. Mismatch brings HD2 up
to −101.0 dBc at tt_3v3_27c and to −95.6 dBc at ss_3v0_m20c, where the worst of the 10 samples gives
−91.6 dBc against the −90 dBc row. The worst input offset after trim is 0.173 mV, sample 9 at
ss_3v0_m20c. The residual the search allows with a comparator offset of up to 15 mV is V_u plus
15 mV over the integrating gain, about 0.21 mV.

The drawn blocks pass DRC in the kit's KLayout deck and LVS in their own configurations, each with a
row on that block alone from its extraction:

| Block | Size | Row | tt_3v3_27c | ss_3v0_m20c | ff_3v6_85c |
|---|---|---|---|---|---|
| stage1 | 71 µm × 204 µm | gain-bandwidth into o1, ≥ 22 MHz | 27.53 MHz | 26.77 MHz | 27.20 MHz |
| stage2 | 150 µm × 120 µm | R_z·gm2 of the output device, 1.25 to 2.0 | 1.594 (1122 Ω) | 1.761 (1162 Ω) | 1.491 (1140 Ω) |
| feedback network | 62 µm × 60 µm | \|β/0.5 − 1\| at 30 MHz, ≤ 0.1 | 0.0300 (0.4925, −1.50°) | 0.0302 (0.4910, −1.41°) | 0.0293 (0.4942, −1.55°) |

stage1 and stage2 are biased from the bench with 10 µA a branch, so their figures follow the corner
but not the bias cell. The feedback factor β is 0.5 at every frequency while C_f equals the 0.4 pF of
amplifier input that loads it, and the extracted wiring pulls it below that by about 1.5 %. Its row
takes the distance of β from 0.5 in the complex plane, which bounds the magnitude within 10 % and the
phase within 5.7°.
doc/stage1_layout.png, doc/stage2_layout.png and doc/feedback_layout.png show the layouts.

The model bench runs the same 1 V step on the model and on the transistors, from 100 Ω sources with a
1 ns edge, at trim code 32 and without the logic, so its transistor figure is close to but not the
whole bench's settle_final_ns. It reads gm2 and R_z of the extracted stage2 on the bias cell's own
vbn. The planted faults are caught: the logic's polarity slip by the logic bench, the C_f placed
across R_in (in the schematic and the layout alike) by the model's agreement and by the feedback
network's own row, the top unary cell's swapped switches by the DAC span, a decode that never turns on the top cell by
the logic bench, pd taken to the analog without the abort flag by the logic bench, the trim DAC's divider left
closed in power-down by row pd_current, and the drain short of stage1 by LVS.

All figures but the loop bench's margins, from its run on commit 4cda88e (`signoff sim` with
`--samples 0` at each corner and crossing), are from the CI run of commit a76b710 on 2026-12-26
(`HOME=$(mktemp -d) CI=true bash .ci/run` on a fresh clone with the specification's folder beside
it, which runs `signoff run` on each configuration in `make -j4 check`; exit 0, 506 tests passed, tatfda SIGNOFF OPEN on the one pending
row below and every other configuration SIGNOFF PASS). Its 54 min of wall time are not a measure:
for its first 30 min another CI run, left running by mistake, shared the 8 cores. Its CPU time was
227.6 min. The CI run of commit adfb90c, with the same circuits and benches, gave every figure equal
and spent 36.4 min on the tatfda configuration alone. Clean CI runs of commits 976eaa1 and 37c80af, with
the same benches and equal figures, took 49 min 07 s and 56 min 35 s (278.8 and 330.1 CPU-minutes)
on 8 cores, with the ngspice time of every costly bench up by a third to a half against a76b710's
(pd 2,910 and 3,472 s against 2,195 s). Every operating point of the transistor benches converges in ngspice's own
operating-point analysis, from node sets of a converged state. The model bench's closed-loop deck
still takes each of its operating points from a transient (`optran`), because it visits states that
those node sets do not reach, codes 0 and 63 and the outputs on the rails. The benchmarks give the
cost of each bench. The model's agreement is 1.45, 1.61 and 0.07 % (model 69.75, 101.0 and 62.67 ns
against the transistors' 68.75, 102.6 and 62.62 ns), and the C_f planted across R_in gives 16.0 to
29.9 %. The known-offset case of signoff/tatfda_r1.toml (schematics, +1.26 mV on the inp device, tt_3v3_27c)
gives 0.063 mV after trim. The crossings of the specification's ranges, rerun on the segmented trim
DAC and, since the power-down devices, only in the model bench at two crossings and in the loop
bench at all six, are in the crossings table, and the records on the model in the records. The full table of every row at every corner is written by each signoff run to
`build/signoff/tatfda/spec/table.md`. signoff/pending lists what is not met or not built. In CI
only the model's wake-up row misses, 21.46 % at ff_3v6_85c against 15 %, after three attempts.
Three rows are outside CI and were rerun on this tree: the model's settling (18.37 %) and wake-up
(25.07 %) agreement at the crossing ff, 3.6 V, −20 °C, and one of three mismatch samples at
ss_3v0_m20c whose 100 µs supply ramp stops at 64.74 µs with a time step too small. The chopping mode
is not built, and neither are the fixes or tests of the design review's findings M3, N1 to N3, S1 to
S4 and S6, each with its row.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the logic, draws the layouts and runs the whole bench at tt_3v3_27c, printing its figures |
| `make layout` | runs each script in layout/ (stage1, stage2, the feedback network) in Magic, which writes build/layout/CELL.gds |
| `make rules` | measures LU.b and the wide-metal spacing on each drawn block with layout/rules.py |
| `make check` | runs `signoff run` on each configuration in signoff/, the rule script on each drawn block, then the project's own tests |
| `make plots` | reruns ac and model at the three corners and dac, whole and pd at tt_3v3_27c, and redraws the datasheet's curves (installs matplotlib with pip if it is missing) |
| `make layout-png` | redraws the pictures of the drawn blocks (doc/stage1_layout.png and the others) with KLayout |
| `make flow` | places and routes the calibration logic with the stock OpenROAD flow and prints its violations and slack |
| `make model-params` | runs the model bench at the three corners and rewrites model/tatfda_model_params.svh from it |
| `make record-step` | settles the model over step amplitudes at each corner, with the parameters of the last `make model-params` |
| `make record-search` | runs the trim search around the model over ±9 mV in steps of V_u/8 at each corner's table (about 21 CPU minutes each) |
| `make record-dac` | runs the dac bench nominal and with 30 mismatch samples at each corner and prints the mean, sigma and worst of the step and span (93 runs of 3 to 30 CPU seconds each; `JOBS=N` sets the parallel runs, 2 by default) |
| `make logic` | runs the logic's bench around the model and its reset test |

`.ci/run` installs what is missing, calls `make -j4 check` and prints `signoff/pending`.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/tatfda.toml | models | every locked row and the project's own rows, with stage1, stage2 and the feedback network extracted from their layouts and the other blocks as schematics, the model, logic and flow commands, and the planted trim DAC, feedback capacitor and logic faults |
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
| Python 3 | the bias cell's schematic generator, the model bench, the measure and netlist tests and the dac record; matplotlib for `make plots` only |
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
| xschem | leaf schematics, and the script that writes the generated one (the bias cell) |
| layout | the Magic scripts of the drawn blocks, the procedures they share (devices.tcl), the rule script and the picture script |
| netlist | tatfda_amplifier.spice and tatfda_analog.spice, the SPICE above the leaves |
| rtl | tatfda_cal.sv |
| model | the real-number model, its per-corner table and the table's generator |
| flow | the logic's configuration, constraints and run script for the stock OpenROAD flow |
| bench | ngspice decks, the logic harness, the model bench, the logic's testbenches |
| signoff | configuration, locked limits, pending list |
| doc | datasheet, design review, design failures, crossings, benchmarks |
| tests | cases, the measure, model and rule script tests, and the planted faults |
