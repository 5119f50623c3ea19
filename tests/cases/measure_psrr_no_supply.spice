psrr measure on a known supply gain: the outputs ignore avdd
* as the known-gain case with outputs that do not depend on avdd, so the rejection is infinite
* and no figure may come out
.subckt standin avdd
vo1p o1p avdd -1.05
vo1n o1n avdd -1.05
.ends

vavdd avdd 0 dc 3.3 ac 0
vvcm vcm 0 1.5
xamp avdd standin
boutp outp 0 v=1.5
boutn outn 0 v=1.5
.include bench/op_measure.spice
.include bench/psrr_measure.spice
.end
