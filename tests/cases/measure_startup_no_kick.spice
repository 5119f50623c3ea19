startup measure on known signals: the kick node is misnamed and bias_ok never rises
* start_us is still 1.5, but neither the count, bias_ok_us nor the gate line error may come out
vtref tref 0 1u
vvcm vcm 0 1.5
vinp inp 0 1.55
vinn inn 0 1.45
vvc vc 0 pwl(0 0 1.5u 1.2 2.0u 1.45 3u 1.5)
vvod vod 0 pwl(0 0 2.0u 0 2.5u -0.08 3u -0.1)
eoutp outp vc vod 0 0.5
eoutn outn vc vod 0 -0.5
vavdd avdd 0 pwl(0 0 1u 3)
vkick kick 0 pwl(0 0 1u 3 2u 3 2.01u 0)
vok bias_ok 0 0
vunit unit 0 pwl(0 0 1u 0.9 5u 1.0)
.tran 5n 10u
.control
set kick_node = kick_missing
set unit_current = "v(unit)"
save v(avdd) v(kick) v(bias_ok) v(unit)
.endc
.include bench/startup_measure.spice
.end
