psrr measure on a known supply gain: 2e-5 from avdd to the differential output, 100 dB
* each output moves by 1e-5 of avdd, in opposite directions, so the input-referred error is 1e-5 of
* the 1 V on avdd and the rejection 100 dB
.subckt standin avdd
vo1p o1p avdd -1.05
vo1n o1n avdd -1.05
.ends

vavdd avdd 0 dc 3.3 ac 0
vvcm vcm 0 1.5
xamp avdd standin
boutp outp 0 v=1.5+1e-5*(v(avdd)-3.3)
boutn outn 0 v=1.5-1e-5*(v(avdd)-3.3)
.include bench/op_measure.spice
.include bench/psrr_measure.spice
.end
