tatfda dac: trim dac span and steps at the amplifier's input, all 64 codes
* closed loop with the pins at 1.5 V; a dc sweep of the codes in Gray order drives the dac's bit
* pairs at avdd levels through 100 ohm, each point starting from the one before, and the input-referred value
* is half the output offset
.include netlist/tatfda_amplifier.spice
.include bench/frontend.spice

xamp avdd 0 dvdd sump sumn outp outn outp outn vcm
+ b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b b5 b5b 0 avdd 0 avdd bias_ok tatfda_amplifier

* bit k of the Gray code of the swept index, smooth only within a thousandth of each half-integer,
* so every bit sits at a rail on the integers that the sweep visits and one switch pair flips at a
* time; the index starts at 0, so the operating point's source ramp leaves it there
vcode code 0 0
bt0 t0 0 v=v(avdd)*(0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-1)/2)))
bt1 t1 0 v=v(avdd)*(0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-2)/4)))
bt2 t2 0 v=v(avdd)*(0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-4)/8)))
bt3 t3 0 v=v(avdd)*(0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-8)/16)))
bt4 t4 0 v=v(avdd)*(0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-16)/32)))
bt5 t5 0 v=v(avdd)*(0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-32)/64)))
btb0 tb0 0 v=v(avdd)-v(t0)
btb1 tb1 0 v=v(avdd)-v(t1)
btb2 tb2 0 v=v(avdd)-v(t2)
btb3 tb3 0 v=v(avdd)-v(t3)
btb4 tb4 0 v=v(avdd)-v(t4)
btb5 tb5 0 v=v(avdd)-v(t5)
rb0 t0 b0 100
rb1 t1 b1 100
rb2 t2 b2 100
rb3 t3 b3 100
rb4 t4 b4 100
rb5 t5 b5 100
rbb0 tb0 b0b 100
rbb1 tb1 b1b 100
rbb2 tb2 b2b 100
rbb3 tb3 b3b 100
rbb4 tb4 b4b 100
rbb5 tb5 b5b 100

* a 1 Tohm shunt on every node: without it newton's iterations at some codes of some mismatch
* samples failed, and ngspice fell back to gmin stepping and then to a transient operating point
.options rshunt=1e12
.nodeset v(outp)=1.5 v(outn)=1.5 v(sump)=1.5 v(sumn)=1.5 v(xamp.o1p)={vdd-1.05} v(xamp.o1n)={vdd-1.05}
.include bench/amplifier_nodeset.spice

.include bench/dac_measure.spice

.end
