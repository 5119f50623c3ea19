startup measure on known signals: no fall of the kick, gate line settling from above
* the kick follows avdd and only dips to half of it at 3 us. bias_ok crosses 0.5 V at 2 us, so
* bias_ok_us is 1.0 and the first trial is at 5 us, where the unit current of 1.05 lies 5 % above
* its final 1.0. The outputs settle as in the case where the common mode is last, so start_us is 1.5.
vtref tref 0 1u
vvcm vcm 0 1.5
vinp inp 0 1.55
vinn inn 0 1.45
vvc vc 0 pwl(0 0 2.0u 1.2 2.5u 1.45 3u 1.5)
vvod vod 0 pwl(0 0 1.5u 0 2.0u -0.08 3u -0.1)
eoutp outp vc vod 0 0.5
eoutn outn vc vod 0 -0.5
vavdd avdd 0 pwl(0 0 1u 3)
vkick kick 0 pwl(0 0 1u 3 3u 3 3.01u 1.5 3.5u 1.5 3.51u 3)
vok bias_ok 0 pwl(0 0 1.95u 0 2.05u 1)
vunit unit 0 pwl(0 0 1u 1.1 9u 1.0)
.tran 5n 10u
.control
set kick_node = kick
set unit_current = "v(unit)"
save v(avdd) v(kick) v(bias_ok) v(unit)
.endc
.include bench/startup_measure.spice
.end
