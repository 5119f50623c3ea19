startup measure on known signals: bias_ok before the end of the ramp, gate line from the ramp's end
* the ramp ends at 5 us and bias_ok crosses 0.5 V at 2 us, so bias_ok_us is -3.0 and the first
* trial is at 8 us, 12 cycles after the earliest rst_n, where the unit current of 1.02 lies 2 %
* above its final 1.0 (at 5 us, 3 us after bias_ok, it is 1.1). The outputs settle 1.5 us after
* the ramp, the common mode last.
vtref tref 0 5u
vvcm vcm 0 1.5
vinp inp 0 1.55
vinn inn 0 1.45
vvc vc 0 pwl(0 0 6.0u 1.2 6.5u 1.45 7u 1.5)
vvod vod 0 pwl(0 0 5.5u 0 6.0u -0.08 7u -0.1)
eoutp outp vc vod 0 0.5
eoutn outn vc vod 0 -0.5
vavdd avdd 0 pwl(0 0 5u 3)
vkick kick 0 pwl(0 0 1u 1 1.5u 3 2u 0)
vok bias_ok 0 pwl(0 0 1.95u 0 2.05u 1)
vunit unit 0 pwl(0 0 1u 1.2 5u 1.1 8u 1.02 9u 1.0)
.tran 5n 12u
.control
set kick_node = kick
set unit_current = "v(unit)"
save v(avdd) v(kick) v(bias_ok) v(unit)
.endc
.include bench/startup_measure.spice
.end
