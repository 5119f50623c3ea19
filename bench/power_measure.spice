* the power bench's transient and figures: power_mw and the three supply currents, averaged from 8 to
* 10 us; a supply that delivers no power or takes it back gives no figure
.control
save vavdd#branch vdvdd#branch vvcm#branch v(avdd) v(dvdd)
tran 10n 10u 0 100n
let iavdd = 0
let idvdd = 0
let ivcm = 0
let pavg = 0
meas tran iavdd avg vavdd#branch from=8u to=10u
meas tran idvdd avg vdvdd#branch from=8u to=10u
meas tran ivcm avg vvcm#branch from=8u to=10u
let psupply = -(v(avdd)*vavdd#branch+v(dvdd)*vdvdd#branch)
meas tran pavg avg psupply from=8u to=10u
let power_mw = pavg*1e3
let iavdd_ua = -iavdd*1e6
let idvdd_ua = -idvdd*1e6
let ivcm_ua = -ivcm*1e6
if power_mw gt 0 and iavdd_ua gt 0 and ivcm_ua gt 0
  echo "power_mw = $&power_mw"
  echo "iavdd_ua = $&iavdd_ua"
  echo "idvdd_ua = $&idvdd_ua"
  echo "ivcm_ua = $&ivcm_ua"
else
  echo "Error: the supplies deliver no power, or a supply source is missing"
end
rusage time
.endc
