swing measure on a known transfer that stays linear over the whole sweep
* vod = -vid and the common mode stays at vcm, so neither condition ends the swing inside the
* sweep and no figure may come out
vmid mid 0 1.5
vdiff diff 0 0
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5
vvcm vcm 0 1.5
boutp outp 0 v=1.5-v(diff)/2
boutn outn 0 v=1.5+v(diff)/2
.include bench/swing_measure.spice
.end
