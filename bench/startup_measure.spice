* start-up measure: the last time that the differential output is off by more than 20 mV
* from minus the input at the pins, or its common mode by more than 50 mV from vcm, counted
* from the time that v(tref) holds
.control
save v(outp) v(outn) v(inp) v(inn) v(vcm) v(tref)
run
let t_reference = v(tref)[0]
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let vocm = (v(outp)+v(outn))/2-v(vcm)
let miss_dm = abs(vod+vid)/20m
let miss_cm = abs(vocm)/50m
let cm_worse = miss_cm gt miss_dm
let worst = cm_worse*miss_cm + (1-cm_worse)*miss_dm
meas tran t_settled when worst=1 fall=last
let start_us = (t_settled-t_reference)*1e6
if start_us lt 0
  let start_us = 0
end
echo "start_us = $&start_us"

* kick falls
* a fall counts once the kick has been above 3/4 of avdd and then drops below 1/4, so a kick
* that only follows a low supply is not counted
if $?kick_node
  let points = 0
  let kick_wave = v($kick_node)
  let supply = v(avdd)
  let points = length(kick_wave)
  if points < 2
    echo "Error: no kick waveform, so no count is given"
  else
    let i = 0
    let armed = 0
    let kick_falls = 0
    while i < points
      if kick_wave[i] > 0.75*supply[i]
        let armed = 1
      end
      if kick_wave[i] < 0.25*supply[i]
        if armed
          let kick_falls = kick_falls+1
          let armed = 0
        end
      end
      let i = i+1
    end
    echo "kick_falls = $&kick_falls"
  end
end

* bias_ok and the trim dac's gate line
* the logic can end its first decision and switch cells 12 clock cycles of 250 ns after both
* bias_ok and rst_n are high (two synchroniser edges, settle 4, reset 2, integrate 4, decide 1);
* rst_n is released once the supplies are in range, so at the end of the ramp at the earliest
if $?unit_current
  let unit_points = 0
  let unit_wave = $unit_current
  let unit_points = length(unit_wave)
  if vecmax(v(bias_ok)) < 0.5
    echo "Error: bias_ok never rises, so neither its time nor the gate line is given"
  else
    meas tran t_ok when v(bias_ok)=0.5 rise=1
    let bias_ok_us = (t_ok-t_reference)*1e6
    echo "bias_ok_us = $&bias_ok_us"
    let t_start = t_ok
    if t_reference gt t_ok
      let t_start = t_reference
    end
    let t_trial = t_start+12*250n
    if unit_points < 2
      echo "Error: no unit current, so no gate line error is given"
    else
      meas tran unit_trial find unit_wave at=$&t_trial
      let unit_final = unit_wave[unit_points-1]
      let gate_error_pct = 100*abs(unit_trial/unit_final-1)
      echo "gate_error_pct = $&gate_error_pct"
    end
  end
end
rusage time
.endc
