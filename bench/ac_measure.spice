* the ac bench's analyses and figures: gain_db and ugf_mhz from the open-loop gain between the
* gates and the outputs, rz_ohm from the p side's nulling device
.control
ac dec 20 1 1g
let gain = (v(outp)-v(outn))/(v(ampp)-v(ampn))
let gain_mag = db(gain)
let gain_phase = 180/pi*cph(gain)
wrdata ac_gain.txt gain_mag gain_phase

* open-loop gain and crossover
let gain_low = gain_mag[0]
let phase_low = gain_phase[0]
let ugf = -1
meas ac ugf when gain_mag=0

* the outputs follow the gates in phase at 1 Hz; a gain below 0 dB there or a phase near 180 deg
* means a missing or reversed input
if gain_low gt 0 and abs(phase_low) lt 45 and ugf gt 0
  let gain_db = gain_low
  let ugf_mhz = ugf/1e6
  echo "gain_db = $&gain_db"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "Error: the open-loop gain has no crossover or does not start in phase above 0 dB"
end

* nulling resistor: 1 A at 1 Hz from o1n into zp returns through the triode device alone, because
* the miller capacitor's share is below 1e-7 there
alter @vacp[acmag]=0
alter @vacn[acmag]=0
alter @irz[acmag]=1
ac lin 1 1 1
let rz_ohm = real(v(xamp.xstage2.zp)-v(xamp.o1n))
if rz_ohm gt 0
  echo "rz_ohm = $&rz_ohm"
else
  echo "Error: the nulling resistor reads no positive resistance"
end
rusage time
.endc
