whole measure on known signals: a gain 0.5 % short never settles
* as the linear case, but the output ends 5 mV short of minus the 1 V step, so it is
* reported at the end of the 1.5 us window
vvcm vcm 0 1.5
vcal cal_done 0 pwl(0 0 13.6u 0 13.601u 1.2)
vbias bias_ok 0 1.2
vmid mid 0 1.5
vdiff diff 0 pwl(0 0 14.5u 0 14.501u 1.0 16u 1.0 16.001u 0)
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5
vvc vc 0 1.49
vvod vod 0 pwl(0 0.4m 14.5u 0.4m 14.6u -0.9946 16u -0.9946 16.1u 0.4m 16.5u 0.4m 16.6u -3m)
eoutp outp vc vod 0 0.5
eoutn outn vc vod 0 -0.5
.include bench/whole_measure.spice
.end
