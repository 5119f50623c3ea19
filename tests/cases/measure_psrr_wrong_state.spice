psrr measure on a known supply gain: both outputs 150 mV above vcm
* as the known-gain case with the outputs at 1.65 V, a wrong state, so no figure may come out
.subckt standin avdd
vo1p o1p avdd -1.05
vo1n o1n avdd -1.05
.ends

vavdd avdd 0 dc 3.3 ac 0
vvcm vcm 0 1.5
xamp avdd standin
boutp outp 0 v=1.65+1e-5*(v(avdd)-3.3)
boutn outn 0 v=1.65-1e-5*(v(avdd)-3.3)
.include bench/op_measure.spice
.include bench/psrr_measure.spice
.end
