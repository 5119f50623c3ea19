tatfda stage2: nulling resistor times the gm of the output device
* method: stage2 alone. vbn comes from a kit diode at the bias cell's density fed one unit of
* 10 uA from the bench. Each output carries the amplifier's load, 2 pF and the feedback network's
* 20 kohm to 1.5 V, here a plain resistor at the bench's boundary. o1p and o1n take their dc level
* from a servo through 1 Gohm that holds the opposite output at 1.5 V, and for ac they are driven
* through 1 F. Both outputs are held for ac by 1 F, so that the drain current of the output
* device returns through vholdp.
* gm2 is that current over v(o1n) at 1 kHz. R_z is read from 1 uA injected at zp with o1n and
* outp held, as the real part of its admittance, and the imaginary part must stay below 1/100 of
* it, so that Cc is open there.

* bias branch at the bias cell's density
ibn avdd vbn 10u
xmbn vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1

.include bench/stage2_circuit.spice
.include bench/stage2_measure.spice
.end
