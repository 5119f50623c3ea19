swing measure after the operating point check: o1 at avdd, an output stage switched off
* as the state-checked case with o1 at avdd, a wrong state, so no swing may come out
.subckt standin avdd
vo1p o1p avdd 0
vo1n o1n avdd 0
.ends

vavdd avdd 0 3.0
xamp avdd standin
vmid mid 0 1.5
vdiff diff 0 0
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5
vvcm vcm 0 1.5
bvod vod 0 v=-(v(diff) < 0.8 ? v(diff) : 0.8+0.5*(v(diff)-0.8))
bvc vc 0 v=1.5+0.05*(v(diff) < 0 ? v(diff)*v(diff) : 0)
boutp outp 0 v=v(vc)+v(vod)/2
boutn outn 0 v=v(vc)-v(vod)/2
.include bench/op_measure.spice
.include bench/swing_measure.spice
.end
