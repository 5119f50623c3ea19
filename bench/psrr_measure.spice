* the psrr bench's analysis and figure: 1 V of ac on avdd, and the input-referred error is half the
* differential output; above 200 dB the supply does not reach the amplifier, and no figure is given
.control
alter @vavdd[acmag]=1
ac lin 1 100k 100k
let error_in = mag(v(outp)-v(outn))/2
let psrr_db = -db(error_in)
if psrr_db lt 200
  echo "psrr_db = $&psrr_db"
else
  echo "Error: the output does not respond to avdd"
end
rusage time
.endc
