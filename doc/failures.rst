Design failures
===============

Each failure met while the first cut was built, with its cause and fix.

Closed loop settled with both outputs low
-----------------------------------------
The first operating point of the two stages, closed at gain −1 with the pins at 1.5 V, had both
outputs at 35 mV, o1 at 3.2 V and the summing nodes at 0.77 V. With the summing nodes that low the
input pair carries too little of the tail to pull o1 down, so the second stage stays off and the state
holds itself. Two NMOS clamps now share the tail with the input pair, their gates at 1.2 V from the top
tap of the trim DAC's divider. In normal operation the tail node sits 0.5 to 0.65 V high and the clamps
leak 0.07 to 0.32 µA; when the input common mode collapses they take the tail and pull o1 low. A gate
at the bias line vbn (0.92 V) was too low to carry the tail out of that state.

Output common mode 53 mV below vcm
----------------------------------
With 10 µm CMFB pairs and 16 kΩ of degeneration the CMFB tails had 0.29 V across them and gave
28.6 µA instead of 30 µA, and the output-side drains sat at avdd while the summed drains sat a diode
below it. Since the loop needs the summed current that makes the tail equal the loads, the outputs
settled 53 mV low. The pairs are now 20 µm wide with 10 kΩ of degeneration, and a dummy diode gives the
output-side drains the same voltage as the summed side: 16 mV low at tt. The rest comes from the
tail mirror's drain voltages.

PMOS loads in triode
--------------------
With the PMOS cascode gate 1.25 V below avdd, the loads had 0.21 V across them and carried less than
their share. The bias now sets that gate 1.5 V below avdd (its diode halved to 2 µm) and the NMOS
cascode gate at about 2.2 V (R3 raised to 160 µm), which also leaves the input pair more than 0.5 V.

Comparator offset that followed the last decision
-------------------------------------------------
The StrongARM's outputs drove the NAND latch directly. The latch's gates load qa and qb by an amount
that depends on the state it holds, and the comparator resolved 20 mV the wrong way at tt. Two
minimum inverters now sit between each output and the latch; it then resolves ±0.5 mV at ss and
−20 °C.

Operating points that do not converge
-------------------------------------
ngspice's gmin and source stepping fail on the closed-loop amplifier in several benches and fall back
to a transient operating point, which is slower and once, with a 1 F servo capacitor in place, landed
in a wrong state. The small-signal benches give node sets for the outputs, the summing nodes and o1
(avdd − 1.05 V). An inductor servo for the open-loop gain failed at ss and was replaced by a 1 GΩ,
1 F servo at the amplifier's inputs, and psrr and swing were moved from the analog top to the
amplifier with its switches and code held by static levels, because through the level shifters the
transient operating point stopped at ss with a time step too small.

Time step too small while counting codes
----------------------------------------
The dac bench first stepped its 64 codes as operating points; every one fell back to a transient
operating point and the run took 7.5 minutes. As a transient count it stalled when several bit edges
coincided. Bit k now changes k × 3 ns after bit 0, and the bench runs with abstol of 100 pA against the
210 nA unit current.

Slow settling of the trim DAC's array
-------------------------------------
The gate line of the 64 units, about 7 pF, was fed by 1.7 µA and took 9.6 µs to settle to 1 %. The
feed was doubled and a start-up device charges the line while it is low; it settles to 1 % within
3.6 to 4.8 µs of the start of a 1 µs ramp.

Bias ready in a subthreshold state
----------------------------------
An early bias_ok detector read the reference as ready in a slow subthreshold state. A second check
now requires both diodes of the beta multiplier to carry the current.

Trim step over 0.3 mV under mismatch
------------------------------------
Over the 10 mismatch samples of the dac bench at tt_3v3_27c the largest step reached 0.328 mV, and 4
samples exceeded 0.3 mV. In the worst sample the unit current I_u was within 1 % of nominal while gm1
of both input devices was 13 % low, so V_u = I_u/gm1 was high at every code. gm1 follows the current of
the beta multiplier, whose NMOS mirror (4 µm by 2 µm) moved the reference current with its threshold
mismatch. A core at four units of the output density halved that spread, but the step then reached
0.307 mV in one sample of ten, with the V-to-I amplifier's offset (a 10 µm by 2 µm PMOS pair) moving
I_u by up to 2 %. The core is now NMOS and larger (see the next failure), the V-to-I pair is 20 µm by
4 µm with an 8 µm by 8 µm mirror, and V_u was moved to 0.133 mV, the middle of the window that the
worst step and the least span leave over the samples.

Trim step that moved with the corner
------------------------------------
With a PMOS beta multiplier, gm of its core device held 1/R_B within 1 % over the corners, but the
input pair's gm against it moved from 5.74 (ss_3v0_m20c) to 6.18 (ff_3v6_85c), because the ratio of
NMOS to PMOS mobility moves with process and temperature. The step at ss_3v0_m20c then sat 2 % under
the limit. The core is now an NMOS pair at the input pair's current per square (40 µm by 2 µm, k = 4),
fed by a cascoded PMOS mirror, and vbn comes from its own diode. V_u now moves by 1.6 % over the three
corners instead of 5.7 %, and R_B is four 1 µm strips like R_D, so their ratio holds over the
resistor corners.

Common mode that moved with swing
---------------------------------
The CMFB pairs took the outputs at their gates. At ±0.37 V per side the vcm-side device of one pair took
the whole tail and the 10 kΩ degeneration drop put its tail device in triode, so the common mode
drifted 15 mV and the swing ended at 1.46 to 1.70 Vpp at 3.0 V. Each output is now sensed at the
midpoint of an rppd divider to vcm, so a pair sees half the swing, and each pair has its own two
15 µA sources with 28 kΩ between the sources, which keeps the degeneration drop off the tail devices.
The swing is 3.49 to 3.68 Vpp at 3.0 V on the three corners (CI run of commit 9513ba2, extracted
stage1).

Output common mode that followed the mirror ratios
--------------------------------------------------
The wider input range costs CMFB transconductance: the tail moves by about 200 µS of output common
mode, against about 740 µS before, so each 1 % between the tail and the loads moves the outputs by
about 15 mV. The tail diode's drain sat 0.4 V above the tail node, which alone put the outputs 43 mV
low at tt. A replica device at the input pair's density, its gate on vcm, now holds that drain at the
tail node's voltage, and the nominal common mode lies within 14 mV of vcm at every corner and crossing.
Under mismatch the mirrors (the 6 µm CMFB sources, the 12 µm tail diode and the bias diodes) still
move it by about 20 mV sigma, from −30 to +64 mV over the 30 samples of the CI run of commit 9513ba2.
No fix is made; a CMFB with gain ahead of the tail mirror is the next step.

Operating points of the extracted stage1
----------------------------------------
With the extracted first stage, the transient operating point that ngspice falls back to failed with
"timestep too small" at node vcm in 3 of 30 dac runs and in the planted fault's run, and psrr lost one
mismatch sample the same way. The dac and psrr benches now shunt each node to ground through 1 TΩ
(rshunt), and the dac bench allows 500 Newton iterations at an operating point and at each sweep
point (itl1, itl2), and those runs converge. Set for every bench, the same options made the loop
bench's operating points six times slower (586 s at tt_3v3_27c), so they stay in those two decks.

Trim codes swept as operating points
------------------------------------
A DC sweep of the code with plain floor() bits failed at its first operating point, because the
source ramp of the transient fallback passed the bits through code 0's edges. The bits are now smooth
tanh() steps of the swept code that sit at the rails on every integer, with avdd as their level, and
the code starts at 0. A sweep in quarter codes, tried to ease the multi-bit changes, was slower and
failed at another code; the iteration limits above settled it.

Lone rppd read at 0 °C
----------------------
The noise bench took the temperature for √(4kTR) from an AC analysis, in which a DC source reads 0, so
kT was taken at 273.15 K. The ratios 0.96, 1.05 and 1.15 that were blamed on the kit's resistor model
were exactly √(T/273.15). The temperature is now read in the operating point, and the ratio is 1.000
at every corner and crossing.

Stage1's row held by schematic cells
------------------------------------
The first bench of the analog configuration took its bias from the bias cell and closed the
common-mode loop through the second stage, both schematics, so signoff held the row as met only on the
schematic. The bench now copies the bias cell's output branches and the second stage's devices with
kit devices, each branch fed 10 µA from the bench, so the drawn stage1 is the only cell of the IP in
it.

Model that settled 39 % slow
----------------------------
The first model closed the amplifier through a resistive divider, with the open-loop response fitted
at the gates and a slew rate read from a 4 V step. At tt_3v3_27c it settled in 97 ns against 70 ns on
the transistors. Two causes were found. The summing nodes carry about 0.8 pF, while C_f is 0.40 pF, so
the feedback factor is not flat, and the closed loop on the transistors has two poles near 20 MHz
where the divider gave one at 13 MHz. A 4 V step also takes the tail node out of saturation, so it
read 21.6 V/µs where a 2 V step reads 29.7 V/µs. The model now has R_in, R_f ∥ C_f and C_in at each
summing node, C_in is fitted to the closed-loop response of the transistors, and the slew rate comes
from a 2 V step. The three corners then agreed within 1.19 to 1.78 % (model bench in the CI run of
commit 69deac8, with the extracted stage1).

Flow that stopped under make -j
-------------------------------
Once CI ran ``make -j4 check``, the jobserver in MAKEFLAGS reached the stock flow's make through
signoff, and the flow stopped at once with no rule for 2_1_floorplan.sdc, because its targets race
when run in parallel. flow/run.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the
flow, which then routes alike under ``make -j4 flow``.

Miller capacitor drawn at 30 µm
-------------------------------
The first stage2 layout had 30 µm Miller plates where the schematic asks 73 µm, so LVS failed on
their size. Magic's cap_cmim generator stops at 30 µm a side and draws its limit with only a message.
The layout script raises the generator's limits to 75 µm, the side of the largest plate that MIM.g
allows (5625 µm²).

Metal2 too small at the nulling devices' drains
-----------------------------------------------
DRC of the first stage2 layout failed M2.d twice, where the drains of the triode devices go up to
metal3 for zp and zn: the via1 and via2 pads left 0.09 µm² of metal2 against 0.144 µm². A 0.6 µm
square of metal2 now covers each landing.

Sink fingers off the grid
-------------------------
The sinks of stage2, 112 µm in 12 fingers, would have had fingers of 9.333 µm, off the 5 nm grid. They
are now 14 fingers of 8 µm, with the same W and L.

Operating points lost with the wire loads
-----------------------------------------
Once the wire loads of stage2 and the feedback network left their schematics, the nominal thd run at
tt_3v3_27c lost its operating point (gmin and source stepping failed, then the transient fallback
stopped with a time step too small), and with stage2 extracted the model bench's operating point at
code 63 failed the same way. Both decks now shunt every node through 1 TΩ, as dac and psrr do, and
converge. The thd figure at tt_3v3_27c was −98.011 dBc before both changes and −97.975 dBc after.

Lone via pads under the C_f plates
----------------------------------
Each C_f plate of the first feedback layout was reached over a metal2 jog from its resistor end.
Where that end lay under its plate the jog had no length, and its via2 pads left metal2 islands of
0.09 µm² against M2.d's 0.144 µm². Such a connection now runs straight up in metal3 with no via2.

Port label off the ring's metal
-------------------------------
The feedback network's avss label sat on the centre line of the substrate ring, which is wider than
the ring's metal1 there, and the kit's deck reported Pin.e. The label now sits on the metal1 strap of
the dummies.

Model bench without an operating point, feedback network extracted
------------------------------------------------------------------
With the extracted feedback network the model bench's transient operating points failed at
tt_3v3_27c with a time step too small. Magic extracts the body of each of the 20 rppd segments as a
net of its own, which carries only wire capacitance and which signoff ties to ground through a very
large resistance; the kit's rppd model carries its own body capacitance to avss. A 1 TΩ shunt on
every node did not help. The bench's fallback transient now runs 20 µs in steps of 1 µs instead of
10 µs in steps of 100 ns, and the bench then gave 1.45 % at tt_3v3_27c. At ss_3v0_m20c and
ff_3v6_85c the former transient had converged (1.62 and 0.09 %).

Segmented trim DAC that slowed start-up
---------------------------------------
A first cut of the trim DAC with bits 3 to 5 as seven unary cells of 8 units, NMOS units of 2 µm by
80 µm and PMOS units of 4 µm by 8 µm, and vref at the 2/5 tap of the divider met the step and span
with 6.2σ and 11σ over 10 samples a corner. Three faults were met on the way. Nodes inside an
open series string of steering switches floated and stopped the loop bench's operating point at
ss_3v0_m20c, until each was held on its segment by a switch on the opposite bit line. The dac
bench's sweep points that fell back to a 10 µs transient operating point had not settled, which gave
false steps of 0.06 to 0.47 mV, until each code was visited twice and the second point read. The
four-times gate area of the units slowed the gate line, so the start-up after a 1 µs ramp took
3.78 µs at ss_3v0_m20c (1.36 µs before). The gate line needs a stronger feed before the larger units
can stay, and the first cut is kept out of the design until then.

Start-up run stopped at vcm
---------------------------
With stage2 and the feedback network extracted, the startup bench's 100 µs ramp at ss_3v0_m20c
stopped 64.8 µs in with a time step too small at vcm, with the former and the segmented trim DAC
alike. A 1 TΩ or 1 GΩ shunt on every node, a 50 ns step limit, tighter abstol and vntol, and gear of
order 2 all stopped at the same point; trapezoidal integration runs through, and gives the same
1.36 µs for the 1 µs ramp. The startup bench now integrates with trap.

Planted C_f fault without an operating point
--------------------------------------------
With the feedback network extracted and C_f planted across R_in, the model bench's transient
operating point at tt_3v3_27c stopped with a time step too small, so the fault gave no figure instead
of a missed row. Its fallback transient now takes steps of 100 ns instead of 1 µs; the fault then
gives 16.0 to 29.9 % and the design 0.09 to 1.61 %.

Operating points through the transient fallback
-----------------------------------------------
With the drawn signal path, ngspice's gmin and source stepping failed on the closed-loop amplifier in
the loop, noise, dac, psrr, swing and thd benches, and each operating point came from the transient
fallback. Since every AC and noise analysis repeats its operating point, the loop bench ran the
fallback nine times and took 216 s at tt_3v3_27c. The node sets of the outputs, the summing nodes and
o1 were not enough, and subsets of the inner nodes were not either. Node sets for every inner node of
the amplifier, taken from the loop bench's operating point at tt_3v3_27c and written from vdd where
the node follows avdd, let newton's iterations converge at every corner, crossing and mismatch sample
that was run, and the loop bench now takes 3 s.

Held state of the loop bench without an operating point
-------------------------------------------------------
The loop bench reads the common-mode loop a second time with the outputs held 0.75 V either side of
vcm. From the node sets of the state at rest that operating point still fell back to a transient,
and finer gmin or source stepping did not help. The outputs' and o1's node sets now follow a
parameter, held, which the bench raises before it resets the circuit for that state; o1 moves by
0.07 V either way in it.

Swing sweep onto the rails
--------------------------
The swing bench swept the pins to ±4 V at a 3.0 V supply. Past about 2.7 V the outputs sit on the rails,
newton's iterations fail there, and each such sweep fell back to a transient operating point. The
sweeps now end at ±2.5 V, 5 Vpp, well past the edges of 3.2 to 4.1 Vpp found at every corner and
crossing, and the measure gives an error instead of a swing when no edge is found inside the sweep.

Code sweep slowed by its iteration limit
----------------------------------------
With the node sets in place, the dac bench's sweep still failed at code index 48 at tt_3v3_27c, and
in three mismatch samples it fell back to transient operating points. The 500 newton iterations that
the bench allowed at each code were the cause: without that limit no code failed, and the 1 TΩ shunt
alone removed the fallbacks from all 33 runs of the dac rows.

Charge tolerance that moved the settling time
---------------------------------------------
The whole bench spends most of its time on the edges of the logic's buffers, the level shifters and
the comparator, whose nodes carry a few fC and hold the time step near 10 ps at the default charge
tolerance of 10 fC. At 1 pC the bench ran 2.4 times faster, but the settling time moved by up to
1.4 % and the nominal run at ss_3v0_m20c ended on the other side of the search's last decision,
which sits exactly on a threshold there. At 0.3 pC, with the 5 ns step limit kept, the bench takes
about half the newton iterations of the former one and every figure agrees with it within 0.8 %.

Segmented trim DAC short of its margins
---------------------------------------
With bits 3 to 5 as seven unary cells of 8 units and the former units of 1 µm by 40 µm, the
30-sample record (r_d of 371 µm) put the largest step at ss_3v0_m20c 4.16σ and the least span at
tt_3v3_27c 3.45σ from their limits, and no choice of V_u could put both beyond 4.5σ. The span's
spread is the spread of V_u (1.07 % at tt), not of the DAC's mid-code, which stays within 5 µV.
Scratch runs with mismatch switched off block by block (the kit's mm_ok = 0, 20 samples at tt)
put about half of that variance in the trim DAC's reference chain and most of the rest outside the
DAC and the bias cell. Units of 1 µm by 80 µm cut the step's spread at ss_3v0_m20c by about a
sixth, and the margins then reached 4.66σ and 4.64σ with r_d at 364 µm (commit 73f2164).

Larger trim DAC units that held the gate line back
--------------------------------------------------
NMOS units of 1 µm by 80 µm with PMOS units of 4 µm by 8 µm and a 32-unit diode met both margins
(4.91σ and 4.74σ), but start-up at ss_3v0_m20c after a 1 µs ramp took 3.49 µs (1.36 µs before) and
the 100 µs ramp stopped 64.9 µs in with a time step too small at vcm. The PMOS gate line slewed at
about 0.36 V/µs, the kick waited for it, and the NMOS gate line then settled on the diode's own gm
with a time constant near 0.7 µs. The larger PMOS units did not narrow the span's spread (0.089 mV
in both), so they went back to 2 µm by 4 µm. With NMOS units of 1 µm by 60 µm and the 32-unit diode,
start-up took 1.71 µs but the gate line was still 17 mV short at the first trial that switches
cells, about 7 % of the unit current at an estimated gm/I near 4 per volt. The 16-unit reference
now drives the gate line through a source follower from its drain, with 2 pF from that drain to
avdd setting the loop's crossover, which replaced the kick. The gate line is within 0.2 % 2 µs after
the ramp at ss_3v0_m20c and start-up takes 1.31 µs there.

Start-up kick that chattered on a slow ramp
-------------------------------------------
On the 100 µs ramp at ss_3v0_m20c the kick fell 55 times while avdd rose from 2.12 to 2.29 V, at
about 10 MHz, and at ss, 2.97 V and −20 °C the ramp stopped inside that band. Below about 2.6 V the
core's PMOS stack has too little headroom, so its current follows the supply and passes half its
value slowly. The kick adds its own current to vbn, the gate of the detector's sink, so the detector
read the current as ready, the kick let go, the reading fell back and the kick came on again. A
third of the sink (M38) is now added while x is low, so x rises again only below about a fifth of the
reference, under what the core keeps on its own when the kick lets go. The kick now falls once on each
ramp at every corner and at that crossing, and on the bias cell alone it comes back after the supply
drops to 0 V.

Time step too small where bit 5 is shifted up
---------------------------------------------
Once the chatter was gone, the 100 µs ramp at ss, 2.97 V and −20 °C stopped at 64.8 µs (avdd 1.92 V)
with a time step too small at vcm, where the level shifter of trim bit 5 flips as dvdd passes 0.7 V.
Trap damped by xmu=0.4 ran that case through, but with the segmented DAC it stopped the 100 µs ramp
at tt_3v3_27c at 47.7 µs (avdd 1.57 V), where the amplifier's loop first closes. With the segmented
DAC, plain trap runs the 100 µs ramp through at the three corners and at that crossing, so the bench
is back on plain trap. Gear still stops at tt_3v3_27c and ss_3v0_m20c.

One of three mismatch samples at ss_3v0_m20c (sample 1) still stops at 65.06 µs. In that run every
unary cell's common node rises to 5.76 V at 62.35 µs, with avdd at 1.87 V, while the gate line
rises from 0.72 to 0.92 V. The units then carry only 4 to 37 nA out of the node and the conducting
steering switch stops conducting, because an NMOS switch can pull its cell node up to its gate less
a threshold but never down. The node's own capacitance is a few tens of fF, so the channel charge
that the eight long units draw through their drains while their gates rise is enough to lift it by
volts. In a scratch copy of that run the gate line was held at ground until avdd reached 2.5 V: the
ramp then ran through, but at the release the cell nodes rose to 9.4 V, 7 V above avdd, so the hold
moves the fault and does not remove it. The nominal runs at ss_3v0_m20c show the same rise, 4.0 V
above avdd on the slow ramp and 8.7 V on the fast one. PMOS steering switches, which hold a cell
node at its summing node in both directions, kept the cell nodes within 0.36 V of avdd and ran all
three samples' slow ramps through, with start-up and the DAC's margins unchanged (4.78σ and 6.19σ
over 30 samples). In CI (commit 9ea7847), though, the whole bench's sample 5 at ff_3v6_85c stopped
0.197 µs into its ramp with a time step too small while the level shifters resolved at avdd 0.7 V,
and the planted C_f fault's model bench found no transient operating point at tt_3v3_27c, so the
fault check failed. The PMOS switches were taken out again, and the item stays open.

Count that read a node of the same name
---------------------------------------
The first kick count kept its waveform in a vector named kick. When the named node was missing,
ngspice took the saved node kick in its place and printed a count. The measure's own vectors now have
names that no node of the benches has, and a missing waveform gives an error instead of a figure.

Reference drain set from avdd
-----------------------------
The first node set of the trim DAC's reference drain, dref, was written from avdd, like the cell
nodes. dref sits a follower's gate-source voltage above the gate line, so it follows ground: at
ss_3v0_m20c it settles at 2.33 V against the 1.91 V set, and in CI the loop and dac benches there
fell back to a transient operating point (12 of the dac runs). Set at 2.25 V from ground, every
operating point of CI converges again with the same figures.

Gate line read before the earliest calibration
----------------------------------------------
The startup bench first read the gate line 12 clock cycles after bias_ok. On the 100 µs ramp bias_ok
rises up to 37 µs before the ramp ends, while avdd and with it the unit current are still rising, so
the row read 2.1 % at ss_3v0_m20c for a line that had settled. rst_n is released once the supplies
are in range, so the first trial can switch cells only 12 cycles after the later of bias_ok and the
end of the ramp, and the bench now reads it there (a measure case with bias_ok before the ramp's end
checks it).

Model test tied to one parameter table
--------------------------------------
The model test compared the Verilator run of the model's top with a fixed line, code 28 and a
residual of 0.0679 mV, which held only for the V_u of the former parameter table. After the table
was refitted on the segmented DAC the residual was 0.0648 mV and the test failed. It now compares
the Verilator run with the Icarus run of the same top.

Power-down pull-up short of o1's last millivolts
------------------------------------------------
A first sizing of stage2's power-down pull-ups, 4 µm by 0.4 µm, brought o1 within 50 mV of avdd
25 ns after pdb fell, but within 3 mV only after 0.67 µs at ss_3v0_m20c. As o1 rises by about 1 V,
Cc lifts the output by about 0.8 V, and the output then returns to its load with a time constant
near 0.2 µs. That current flows through Cc and the pull-up, so o1 stays below avdd by the
pull-up's on-resistance times it. The pull-ups are now 10 µm in two fingers, about 0.6 kΩ at
ss_3v0_m20c, and o1 comes within 3 mV of avdd in 0.44 µs there (extracted stage2 with the stage2
bench's loads), while each adds about 3 fF to o1.

Abort flag with both an asynchronous set and reset
--------------------------------------------------
The first abort flag was one flip-flop set at once by pd and cleared at once by the synchronised
reset. Yosys's slang front end refuses a process with two asynchronous loads, so the flow stopped
in synthesis. The flag now has an asynchronous set only and is cleared on a clock edge once pd is
seen low, which the reset synchroniser also gives, and reset_n masks it from power-up until that
first edge.

pd_analog timed against the output budget
-----------------------------------------
pd reaches pd_analog through two gates, and the first flow gave it the same 10 ns max delay as the
other asynchronous inputs. The output delay of 240 ns counts against a max delay, so the path
showed −230 ns of slack at both corners. The constraint from pd to pd_analog is now one clock period,
which leaves the intended 10 ns from pin to pin.

Logic's power-down current above the row's budget
--------------------------------------------------
With the search behind the kit's clock gate, the routed logic still drew 2.44 µA from dvdd in
power-down at the typical library. The seven flip-flops that stay on clk (the reset, bias_ok and pd
synchronisers and the abort flag) take 1.38 µW, and the tree ahead of the gate took 1.5 µW in eight
sg13g2_buf_4, three of which only balance the gate's latency. The tree is now built from
sg13g2_buf_1 and sg13g2_buf_2, which gives 2.03 µA with both slack rows met. The flip-flops alone
draw 1.15 µA, more than the 1 µA of the whole power-down row. Every flip-flop now runs behind the
gate, whose enable is low only while pd is high and already seen, so pd falling opens it again without
a clock. The routed logic then draws 0.083 µA in power-down, and only the gate is clocked.

Cascodes held off after power-down
----------------------------------
The first power-down pulled the bias core's cascode gate pc to avdd along with vbp. At wake-up the
kick pulled vbp down and vbn up, but nothing could pull pc down, so every cascode stayed off and the
core carried no current of its own. vbn only followed the kick, the detector let it go at half the
reference, and the kick came back about every 4.5 µs. A diode-connected NMOS (M56) from pc to ng, in
series with a switch on pdb, now pulls pc down and ng up whenever pc sits more than a threshold above
ng. In normal operation and on a slow supply ramp pc sits lower than that, so the diode is off there.
Gated by the kick instead, the same device made the kick fall three times on the 100 µs ramp near
avdd 2.1 V, because its current left the core when the kick let go.

Gate line slow after power-down
-------------------------------
With dref pulled to avdd in power-down and the follower's drain opened, the follower lifted the gate
line to 2.3 V within 50 ns of wake-up. The 16 reference units then pulled dref down to 0.74 V, and
the 3.4 µA feed needed about 1.7 µs to bring it back, so at code 63 the output reached 0.1 % only
2.5 µs after pd fell at tt_3v3_27c. With dref pulled to avss instead, the feed needs 1.3 µs to lift
C2 alone, and the wake-up took 2.3 and 2.85 µs at tt_3v3_27c and ss_3v0_m20c. The V-to-I loop added
about 0.5 µs in both, since its drive node had to climb from avss before pbias moved. drive and dref
now rest at vcm, close to their working levels, and wake-up at code 63 takes 1.07 to 1.20 µs at the
three corners.

Operating point lost at zero supply
-----------------------------------
With NMOS switches from vcm to drive and dref, ngspice's operating point at zero supply, where the
startup, power and whole benches begin with vcm already at 1.5 V, failed at ss_3v0_m20c and fell
back to a transient, because drive was then held by leakage alone against vcm across the off switch.
The fallback left about half a mV on the kick node at t = 0, where avdd is 0, and the kick count
took the first fraction of a microsecond of the ramp for a fall, because it arms whenever the kick
is above three quarters of avdd. The drive switch is now a PMOS with its well on vcm, which conducts
at zero supply. dref keeps its NMOS switch: a PMOS there also conducts while pd's level shifter
still gives both outputs low, early in a slow ramp, and that changed the ramp enough to stop it at
47.7 µs at tt_3v3_27c. The drive switch conducts in that phase as well, so the DAC's loop starts
from vcm at power-up, and the start-up after a 1 µs ramp at ss_3v0_m20c fell from 1.30 to 0.34 µs.

Ramp stops that followed device sizes
-------------------------------------
The 100 µs ramp stops with a time step too small at vcm where the level shifters of the lower
thermometer cells flip together, at 47.7 µs at tt_3v3_27c and 64.9 µs at ss_3v0_m20c (see the
stalled ramps above). While the power-down devices were sized, these stops came and went with the
sizes of devices that are off at those instants: M56 at 1 µm by 4 µm stopped the ramp at ss_3v0_m20c
and at 1 µm by 2 µm did not, and a drive switch 1 µm wide stopped it where 2 µm did not. The sizes
that run all four startup runs through are kept. How far they are from such a stop is not known.

Model's wake-up short of the transistors' tail
----------------------------------------------
The model wakes with its bias as a step at bias_ok's rise, fitted from the model bench's transistor
run, and then settles as its small-signal parameters give. Against the transistors' wake-up to 0.1 %
it came out 1.59, 11.84 and 21.46 % off at tt_3v3_27c, ss_3v0_m20c and ff_3v6_85c. In the transistors
the bias cascodes (vcn, vcp), vbn and the trim DAC's V-to-I loop are still settling 100 to 300 ns
after bias_ok (vbn within 1 % only 195 to 259 ns after pd falls), and at ff_3v6_85c they leave a
2 mV tail at the output that decides the 0.1 % crossing. Holding the DAC's gate line at its final
value left the tail as it was. Two further models were tried: an exponential tail at the input,
fitted to the run's last 2.8 µs (5.65, 16.67 and 24.72 %), and the outputs drawn to their common
mode at the CMFB's bandwidth between pd falling and bias_ok (8.22, 0.77 and 27.79 %). The first model
is kept and row model_wake_agreement stays pending with its three attempts.

Loop margins read 20° high
--------------------------
The loop bench's double injection took the current ratio as −i(return)/i(gates), while both
currents are read leaving the injection node, where the ratio is positive. The sign shows only where
the gates draw current near the crossover, and the input pair's capacitance is comparable there to
R_in ∥ R_f ∥ C_f, so the gain-1 margin read 105.8, 109.1 and 102.3° for 87.1, 91.8 and 82.1° at
the three corners (extracted signal path). The measure's known loops broke a 1 Ω source into 1 MΩ
and never showed it. The sign is corrected in all three readings, and a known loop with a 4.7 kΩ
return into 1 pF gates is among the measure's tests.
