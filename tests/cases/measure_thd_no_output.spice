thd measure on outputs that do not follow the input
.subckt standin avdd
vo1p o1p avdd -1.05
vo1n o1n avdd -1.05
.ends

vavdd avdd 0 3.3
vvcm vcm 0 1.5
vdiff diff 0 dc 0 ac 0
rdiff diff 0 1k
xamp avdd standin
boutp outp 0 v=1.5+1e-3*v(diff)
boutn outn 0 v=1.5-1e-3*v(diff)
.include bench/op_measure.spice
.include bench/thd_measure.spice
.end
