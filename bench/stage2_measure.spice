* the stage2 bench's operating-point check and figures
.control
op
* the servo must have held both outputs at 1.5 V with o1 about a pmos gate drop below avdd
let out_error = max(abs(v(outp)-1.5), abs(v(outn)-1.5))
let o1_drop = v(avdd)-(v(o1p)+v(o1n))/2
if out_error gt 0.05 or o1_drop lt 0.6 or o1_drop gt 1.6
  echo "Error: wrong operating point, outputs $&out_error V from 1.5 V, o1 $&o1_drop V below avdd"
else
  alter @vacn[acmag]=1
  ac lin 1 1k 1k
  let gm2 = -real(i(vholdp))/real(v(o1n))
  set gm2_value = "$&gm2"

  alter @vacn[acmag]=0
  alter @irz[acmag]=1e-6
  ac lin 1 1k 1k
  let admittance = 1e-6/v(xdut.zp)
  let rz_ohm = 1/real(admittance)
  let cc_share = abs(imag(admittance))/real(admittance)
  let gm2 = $gm2_value

  if gm2 gt 0 and rz_ohm gt 0 and cc_share lt 0.01
    let gm2_ms = gm2*1000
    let rz_gm2 = rz_ohm*gm2
    echo "gm2_ms = $&gm2_ms"
    echo "rz_ohm = $&rz_ohm"
    echo "rz_gm2 = $&rz_gm2"
  else
    echo "Error: gm2 $&gm2 S, R_z $&rz_ohm ohm, Cc admittance $&cc_share of R_z's at 1 kHz"
  end
end
.endc
