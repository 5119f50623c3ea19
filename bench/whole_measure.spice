* the whole bench's transient and its measures: cal_us, offset_mv, offset_out_mv,
* vocm_error_mv, settle_ns, settle_final_ns, gain_error_pct and offset_untrimmed_mv
.control
save v(outp) v(outn) v(inp) v(inn) v(vcm) v(cal_done) v(bias_ok)
tran 1n 18u 0 5n
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let vocm = (v(outp)+v(outn))/2-v(vcm)
wrdata whole_waves.txt vod v(cal_done)

* calibration time from the release of rst_n; the logic's outputs are unknown until its first
* clock edge, so a rise during the supply ramp is not counted
meas tran tdone when v(cal_done)=0.5 rise=1 td=1u
let cal_us = (tdone-1e-6)*1e6

* trimmed offset and common mode, before the step
meas tran vod_trim avg vod from=14u to=14.5u
meas tran vocm_trim avg vocm from=14u to=14.5u
let offset_mv = abs(vod_trim)/2*1e3
let offset_out_mv = vod_trim*1e3
let vocm_error_mv = vocm_trim*1e3

* settling of the change at the output against minus the change at the pins
meas tran vod_before find vod at=14.5u
meas tran vid_before find vid at=14.5u
meas tran vod_after avg vod from=15.9u to=16u
meas tran vid_after avg vid from=15.9u to=16u
let step_at_pins = abs(vid_after-vid_before)
if step_at_pins lt 0.5
  echo "Error: the pins did not step, so settling cannot be read"
else
  let err = abs((vod-vod_before)+(vid_after-vid_before))/abs(vid_after-vid_before)
  * an output whose gain from the pins is off by more than 0.1 % never settles by this rule; it is
  * then given the end of the window, 1500 ns, and the bench lists tsettle in may_fail
  let tsettle = 16e-6
  meas tran tsettle when err=1e-3 cross=last from=14.5u to=16u
  let settle_ns = (tsettle-14.5e-6)*1e9
  echo "settle_ns = $&settle_ns"

  * settling to the output's own final value, with the step size from the pins; that value is the
  * mean of the last 100 ns, which the output passes through, so the crossing exists once the output
  * has stepped. gain_error_pct is negative when the output falls short of minus the step.
  let gain = (vod_after-vod_before)/(vid_after-vid_before)
  if gain lt -0.5
    let err_final = abs(vod-vod_after)/abs(vid_after-vid_before)
    meas tran tsettle_final when err_final=1e-3 cross=last from=14.5u to=16u
    let settle_final_ns = (tsettle_final-14.5e-6)*1e9
    let gain_error_pct = (-gain-1)*100
    echo "settle_final_ns = $&settle_final_ns"
    echo "gain_error_pct = $&gain_error_pct"
  else
    echo "Error: the output did not follow the step at the pins"
  end
end

* untrimmed offset at the reset code
meas tran vod_reset avg vod from=17.5u to=18u
let offset_untrimmed_mv = abs(vod_reset)/2*1e3

echo "cal_us = $&cal_us"
echo "offset_mv = $&offset_mv"
echo "offset_out_mv = $&offset_out_mv"
echo "vocm_error_mv = $&vocm_error_mv"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
rusage time
.endc
