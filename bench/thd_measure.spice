* the thd bench's analysis and figures: a 100 kHz sine of 1.5 V peak on the differential source,
* two periods on steps of at most 5 ns, and fourier of v(outp)-v(outn) over the second; thd_dbc
* sums harmonics 2 to 9
.control
save v(outp) v(outn)
alter @vdiff[sin] = [ 0 1.5 100k ]
set fourgridsize = 4096
tran 5n 20u 0 5n
let vod = v(outp)-v(outn)
fourier 100k vod
let fundamental = fourier11[1][1]

* a stage that does not follow the pins would give a ratio of nothing to nothing, so the run ends
* without a figure unless the fundamental is within 20 % of 1.5 V
if fundamental lt 1.2 or fundamental gt 1.8
  echo "Error: the output does not follow the input, fundamental $&fundamental V"
else
  let hd2_dbc = db(fourier11[1][2]/fundamental)
  let hd3_dbc = db(fourier11[1][3]/fundamental)
  let thd_dbc = db(thd11/100)
  echo "thd_dbc = $&thd_dbc"
  echo "hd2_dbc = $&hd2_dbc"
  echo "hd3_dbc = $&hd3_dbc"
end
rusage time
.endc
