* the model bench's figures beyond the ac bench's: a Miller capacitor and a C_f alone at the
* corner, with the sizes that the script reads from the netlist, and the output common mode
* against vcm
rcc cc 0 1g
xcc cc 0 cap_cmim w={cc_w} l={cc_l}
icc 0 cc dc 0 ac 0
rcf cf 0 1g
xcf cf 0 cap_cmim w={cf_w} l={cf_l}
icf 0 cf dc 0 ac 0

.control
alter @vacp[acmag]=0
alter @vacn[acmag]=0
alter @irz[acmag]=0
alter @icc[acmag]=1
alter @icf[acmag]=1
ac lin 1 1meg 1meg
let cc_pf = 1e12/(2*pi*1e6*abs(v(cc)))
let cf_pf = 1e12/(2*pi*1e6*abs(v(cf)))
echo "cc_pf = $&cc_pf"
echo "cf_pf = $&cf_pf"

* common-mode bandwidth, -3 dB from its low-frequency value
alter @icc[acmag]=0
alter @icf[acmag]=0
alter @vvcm[acmag]=1
ac dec 20 1k 1g
let cm_db = db((v(outp)+v(outn))/2/v(vcm))
let cm_low = cm_db[0]
let f_cm = -1
meas ac f_cm when cm_db=cm_low-3
if abs(cm_low) lt 1 and f_cm gt 0
  let f_cm_mhz = f_cm/1e6
  echo "f_cm_mhz = $&f_cm_mhz"
else
  echo "Error: the output common mode does not follow vcm"
end
.endc
