* the feedback bench's analysis and figures: beta and its error at 30 MHz, and the resistor ratios
* at 1 kHz
.control
ac dec 40 1k 100meg
let beta = (v(sumn)-v(sump))/(v(outp)-v(outn))
let beta_abs = mag(beta)
let beta_deg = 180/pi*cph(beta)
let ratio_p = mag((v(outp)-v(sumn))/(v(sumn)-v(inp)))
let ratio_n = mag((v(outn)-v(sump))/(v(sump)-v(inn)))

let beta_mag = -1
let beta_phase_deg = 1000
meas ac beta_mag find beta_abs at=30meg
meas ac beta_phase_deg find beta_deg at=30meg
* a summing node that the output does not reach gives a vanishing beta, which is no reading
if beta_mag gt 0.01 and beta_mag lt 1.5 and abs(beta_phase_deg) lt 180
  * distance from the ideal 0.5 in the complex plane, which both magnitude and phase move
  let beta_error = sqrt((beta_mag*cos(beta_phase_deg*pi/180)/0.5-1)^2+(beta_mag*sin(beta_phase_deg*pi/180)/0.5)^2)
  echo "beta_mag = $&beta_mag"
  echo "beta_phase_deg = $&beta_phase_deg"
  echo "beta_error = $&beta_error"
else
  echo "Error: no feedback factor at 30 MHz"
end

* ratios at the first point, 1 kHz
let gain_ratio_p = ratio_p[0]
let gain_ratio_n = ratio_n[0]
if gain_ratio_p gt 0 and gain_ratio_n gt 0
  let gain_ratio = (gain_ratio_p+gain_ratio_n)/2
  let pn_balance_pct = 100*(gain_ratio_p/gain_ratio_n-1)
  echo "gain_ratio = $&gain_ratio"
  echo "pn_balance_pct = $&pn_balance_pct"
else
  echo "Error: no resistor ratio at 1 kHz"
end
.endc
