thd measure on a known distortion: HD2 of -80 dBc and HD3 of -90 dBc at 1.5 V peak
* y = -x + a2 x^2 + a3 x^3 with x = 1.5 sin(wt) gives HD2 = a2 1.5/2 and HD3 = a3 1.5^2/4 of the
* fundamental, and thd_dbc = 10 log10(1e-8 + 1e-9) = -79.586
.subckt standin avdd
vo1p o1p avdd -1.05
vo1n o1n avdd -1.05
.ends

vavdd avdd 0 3.3
vvcm vcm 0 1.5
vdiff diff 0 dc 0 ac 0
xamp avdd standin
by y 0 v=-v(diff)+1.3333333e-4*v(diff)*v(diff)+5.6218e-5*v(diff)*v(diff)*v(diff)
boutp outp 0 v=1.5+0.5*v(y)
boutn outn 0 v=1.5-0.5*v(y)
.include bench/op_measure.spice
.include bench/thd_measure.spice
.end
