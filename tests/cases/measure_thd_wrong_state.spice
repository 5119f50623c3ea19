thd measure with both outputs at the low rail
.subckt standin avdd
vo1p o1p avdd -1.05
vo1n o1n avdd -1.05
.ends

vavdd avdd 0 3.3
vvcm vcm 0 1.5
vdiff diff 0 dc 0 ac 0
xamp avdd standin
by y 0 v=-v(diff)
boutp outp 0 v=0.05+0.5*v(y)
boutn outn 0 v=0.05-0.5*v(y)
.include bench/op_measure.spice
.include bench/thd_measure.spice
.end
