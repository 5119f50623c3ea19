whole measure on known signals: overshoot, negative offset
* the output offset before the step is -0.6 mV; after the step the output overshoots its final
* value by 2 mV from 50 ns to 140 ns and returns by 160 ns, so it stays within 0.1 % from 150 ns
vvcm vcm 0 1.5
vcal cal_done 0 pwl(0 0 9u 0 9.001u 1.2)
vbias bias_ok 0 1.2
vmid mid 0 1.5
vdiff diff 0 pwl(0 0 14.5u 0 14.501u 1.0 16u 1.0 16.001u 0)
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5
vvc vc 0 1.52
vvod vod 0 pwl(0 -0.6m 14.5u -0.6m 14.55u -1.0026 14.64u -1.0026 14.66u -1.0006 16u -1.0006 16.1u -0.6m 18u -0.6m)
eoutp outp vc vod 0 0.5
eoutn outn vc vod 0 -0.5
.include bench/whole_measure.spice
.end
