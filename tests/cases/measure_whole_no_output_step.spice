whole measure on known signals: the output does not follow the step
* as the linear case, but the output stays at its offset when the pins step, so settle_ns is the end
* of the window and neither settle_final_ns nor gain_error_pct may come out
vvcm vcm 0 1.5
vcal cal_done 0 pwl(0 0 13.6u 0 13.601u 1.2)
vbias bias_ok 0 1.2
vmid mid 0 1.5
vdiff diff 0 pwl(0 0 14.5u 0 14.501u 1.0 16u 1.0 16.001u 0)
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5
vvc vc 0 1.49
vvod vod 0 pwl(0 0.4m 16.5u 0.4m 16.6u -3m)
eoutp outp vc vod 0 0.5
eoutn outn vc vod 0 -0.5
.include bench/whole_measure.spice
.end
