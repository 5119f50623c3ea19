whole measure on known signals: a gain 0.2 % short settles to its own final value
* as the linear case, but the output ends 2 mV short of minus the 1 V step, so settle_ns is the end of
* the 1.5 us window while the output is within 0.1 % of its own final value from 99.9 ns, and the
* gain error is -0.2 %
vvcm vcm 0 1.5
vcal cal_done 0 pwl(0 0 13.6u 0 13.601u 1.2)
vbias bias_ok 0 1.2
vmid mid 0 1.5
vdiff diff 0 pwl(0 0 14.5u 0 14.501u 1.0 16u 1.0 16.001u 0)
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5
vvc vc 0 1.49
vvod vod 0 pwl(0 0.4m 14.5u 0.4m 14.6u -0.9976 16u -0.9976 16.1u 0.4m 16.5u 0.4m 16.6u -3m)
eoutp outp vc vod 0 0.5
eoutn outn vc vod 0 -0.5
.include bench/whole_measure.spice
.end
