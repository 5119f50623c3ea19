* the noise bench's analyses and figures: rppd_noise_ratio from the lone resistor, noise_nv with the
* servo in place and noise_closed_nv referred to the pins with the servo shorted; a gain below 0.5
* from the input to the output means a missing input, and gives no figure
.control
* lone resistor: the temperature from an operating point, because ac gives a dc source no voltage,
* the real part of its impedance from ac and its density from noise
op
let kelvin = v(tcelsius)+273.15
set kelvin_value = "$&kelvin"
ac lin 1 100k 100k
let r_lone = real(v(rtop))
let four_ktr = 4*1.380649e-23*$kelvin_value*r_lone
set four_ktr_value = "$&four_ktr"
noise v(rtop) irt lin 1 100k 100k
let rppd_noise_ratio = onoise_spectrum/sqrt($four_ktr_value)
if rppd_noise_ratio gt 0
  echo "rppd_noise_ratio = $&rppd_noise_ratio"
else
  echo "Error: the lone resistor or the temperature is missing"
end

* each analysis's plots are dropped once read, so an analysis that fails cannot hand on the last one's
destroy all

* amplifier alone, servo in place
noise v(outp,outn) vacd lin 1 100k 100k
let noise_gain = onoise_spectrum/inoise_spectrum
let noise_nv = inoise_spectrum*1e9
if noise_gain gt 0.5 and noise_nv gt 0
  echo "noise_nv = $&noise_nv"
else
  echo "Error: the amplifier's input does not reach the output"
end

destroy all

* closed loop, referred to the differential voltage at the pins
alter rservop = 1m
alter rservon = 1m
alter cservop = 1e-18
alter cservon = 1e-18
noise v(outp,outn) vdiff lin 1 100k 100k
let noise_gain = onoise_spectrum/inoise_spectrum
let noise_closed_nv = inoise_spectrum*1e9
if noise_gain gt 0.5 and noise_closed_nv gt 0
  echo "noise_closed_nv = $&noise_closed_nv"
else
  echo "Error: the pins do not reach the output with the servo shorted"
end
rusage time
.endc
