whole measure on known signals: cal_done never rises
vvcm vcm 0 1.5
vcal cal_done 0 0
vbias bias_ok 0 1.2
vmid mid 0 1.5
vdiff diff 0 pwl(0 0 14.5u 0 14.501u 1.0 16u 1.0 16.001u 0)
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5
vvc vc 0 1.5
vvod vod 0 pwl(0 0 14.5u 0 14.6u -1.0 16u -1.0 16.1u 0)
eoutp outp vc vod 0 0.5
eoutn outn vc vod 0 -0.5
.include bench/whole_measure.spice
.end
