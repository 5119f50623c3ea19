startup measure on known signals: three falls of the kick, gate line settling from below
* avdd ramps to 3 V in 1 us and the kick follows it, then falls at 2, 4 and 6 us and rises at 3 and
* 5 us; its dip to half of avdd at 7 us is no fall. bias_ok crosses 0.5 V at 1.5 us, so bias_ok_us is
* 0.5 and the first trial is at 4.5 us, where the unit current of 0.9875 is 1.25 % short of its
* final 1.0. The outputs settle as in the case where the differential error is last, so start_us is 1.5.
vtref tref 0 1u
vvcm vcm 0 1.5
vinp inp 0 1.55
vinn inn 0 1.45
vvc vc 0 pwl(0 0 1.5u 1.2 2.0u 1.45 3u 1.5)
vvod vod 0 pwl(0 0 2.0u 0 2.5u -0.08 3u -0.1)
eoutp outp vc vod 0 0.5
eoutn outn vc vod 0 -0.5
vavdd avdd 0 pwl(0 0 1u 3)
vkick kick 0 pwl(0 0 1u 3 2u 3 2.01u 0 3u 0 3.01u 3 4u 3 4.01u 0 5u 0 5.01u 3 6u 3 6.01u 0
+ 7u 0 7.01u 1.5 7.5u 1.5 7.51u 0)
vok bias_ok 0 pwl(0 0 1.45u 0 1.55u 1)
vunit unit 0 pwl(0 0 1u 0.9 5u 1.0)
.tran 5n 10u
.control
set kick_node = kick
set unit_current = "v(unit)"
save v(avdd) v(kick) v(bias_ok) v(unit)
.endc
.include bench/startup_measure.spice
.end
