noise measure on known resistors at 85 C: 10 kohm at the gate, 30 kohm more at the pins
* the lone resistor is an ideal 10 kohm, so its ratio to sqrt(4kTR) is 1; the stand-in amplifier
* has unity gain and 10 kohm in series with its p gate, so noise_nv = sqrt(4kT 10 kohm) = 14.063
* nV/rtHz at 358.15 K; with the servo shorted, 30 kohm sits between the pins' unity gain and the
* summing node, so noise_closed_nv = sqrt(4kT 40 kohm) = 28.127 nV/rtHz
.subckt standin avdd
vo1p o1p avdd -1.05
vo1n o1n avdd -1.05
.ends

vavdd avdd 0 3.3
vvcm vcm 0 1.5
vmid mid 0 1.5
xamp avdd standin

* pins to the summing nodes
vdiff diff 0 dc 0 ac 0
ekp kp mid diff 0 0.5
esumn sumn mid diff 0 -0.5
rpins kp sump 30k

* servo as in the noise bench
rservop sump ampp 1g
rservon sumn ampn 1g
cservop ampp acp 1
cservon ampn acn 1
vacn acn 0 dc 0
vacd acp acn dc 0 ac 1

* stand-in amplifier, unity gain from the gates
ebufp bp 0 ampp 0 1
rgate bp gp 10k
eoutp outp mid gp ampn 0.5
eoutn outn mid gp ampn -0.5

* lone resistor
rlone rtop 0 10k
irt 0 rtop dc 0 ac 1
btemp tcelsius 0 v=temper

.temp 85
.options sparse
.include bench/op_measure.spice
.include bench/noise_measure.spice
.end
