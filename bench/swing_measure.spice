* the swing bench's sweeps and measure: from mid-scale outward each way, the last point where the
* incremental gain is within 0.1 % of its first value and the common mode within 15 mV of its own
.control
save v(outp) v(outn) v(inp) v(inn) v(vcm)
* from mid-scale outward, once each way, so every point starts from the one before. The sweeps end
* at 2.5 V each way, 5 Vpp, well past the edges of 3.2 to 4.1 Vpp that every corner and crossing
* shows, because further out the outputs sit on the rails, where newton's iterations fail and
* ngspice falls back to a transient operating point.
dc vdiff 0 2.5 0.02
dc vdiff 0 -2.5 -0.02
set edges = ( )
foreach sweep dc1 dc2
  setplot $sweep
  let vod = v(outp)-v(outn)
  let vid = v(inp)-v(inn)
  let vocm = (v(outp)+v(outn))/2-v(vcm)
  let gain = deriv(vod)/deriv(vid)
  let n = length(vod)
  let last = 1
  let k = 2
  while k lt n-1
    let gain_off = abs(gain[k]/gain[1]-1) gt 1e-3
    let cm_off = abs(vocm[k]-vocm[0]) gt 15e-3
    if gain_off + cm_off gt 0
      let k = n
    else
      let last = k
      let k = k + 1
    end
  end
  let edge = vod[last]
  if last ge n-2
    let edge = 0
    set ended = 1
  end
  set edges = ( $edges "$&edge" )
end
setplot const
if $?ended
  echo "Error: the output kept its gain and common mode to the end of the sweep, so no edge was found"
else
  let swing_vpp = abs($edges[1]-$edges[2])
  echo "swing_vpp = $&swing_vpp"
end
rusage time
.endc
