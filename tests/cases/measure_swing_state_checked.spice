swing measure after the operating point check: gain ends the positive side, common mode the negative
* the transfer of the gain-and-cm case, about 0.78 + 0.54 V of swing, with the outputs at vcm and o1
* 1.05 V below avdd at mid-scale, so the check passes
.subckt standin avdd
vo1p o1p avdd -1.05
vo1n o1n avdd -1.05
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
