tatfda stage1: gain-bandwidth of the first stage into o1
* method: stage1 alone. The bias cell's output branches are copied from its schematic with kit
* devices (the vbn and vbp diodes, the vcn string and the vcp diode) and each is fed one unit of
* 10 uA from the bench, as the bias pins of a test chip would be, so only the drawn cell is the
* ip's own. Each o1 carries what the second stage presents to it, a cap_cmim of the Miller
* capacitor's size and the gate of the output device. A copy of the second stage's devices, fed
* from o1 through a 1 Gohm and 1 F low-pass, drives the common-mode pair gates (outp and outn
* on stage1), so the common-mode loop is closed at dc as in the amplifier and open for ac.
* The inputs take their dc level from the copy's opposite outputs through 1 Gohm, which closes
* the differential loop at dc; for ac they are driven from 100 ohm sources through 1 F.
* held: vclamp at 4/5 of vcm, the tap of the trim dac's divider, and xp, xn without the trim
* dac, whose sink current its own matched sources return.

xdut avdd 0 inp inn o1p o1n xp xn senp senn vcm vbn vbp vcn vcp vclamp tatfda_stage1

* bias branches at the bias cell's densities
ibn avdd vbn 10u
xmbn vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
ibp vbp 0 10u
xmbp vbp vbp avdd avdd sg13_hv_pmos w=16u l=2u ng=1
icn avdd vcn 10u
xrcn vcn nt 0 rppd w=1u l=160u m=1 b=0
xmcn1 nt nt nv 0 sg13_hv_nmos w=10u l=2u ng=1
xmcn2 nv nv 0 0 sg13_hv_nmos w=10u l=2u ng=1
icp vcp 0 10u
xmcp vcp vcp avdd avdd sg13_hv_pmos w=2u l=2u ng=1

* what the second stage presents to o1
xmillerp o1p 0 cap_cmim w=73e-6 l=73e-6
xmillern o1n 0 cap_cmim w=73e-6 l=73e-6
xgatep avdd o1p avdd avdd sg13_hv_pmos w=125u l=1u ng=25
xgaten avdd o1n avdd avdd sg13_hv_pmos w=125u l=1u ng=25

* common-mode loop, closed at dc through a copy of the second stage's devices
rlowp o1p o1p_dc 1g
rlown o1n o1n_dc 1g
clowp o1p_dc 0 1
clown o1n_dc 0 1
xcsp senp o1n_dc avdd avdd sg13_hv_pmos w=125u l=1u ng=25
xcsn senn o1p_dc avdd avdd sg13_hv_pmos w=125u l=1u ng=25
xsinkp senp vbn 0 0 sg13_hv_nmos w=112u l=2u ng=12
xsinkn senn vbn 0 0 sg13_hv_nmos w=112u l=2u ng=12
cloadp senp 0 2p
cloadn senn 0 2p

* supplies, reference and inputs
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm 0 1.5
vclamp vclamp 0 1.2
vinp srcp 0 dc 1.5 ac 0.5
vinn srcn 0 dc 1.5 ac -0.5
rinp srcp inp_ac 100
rinn srcn inn_ac 100
cinp inp_ac inp 1
cinn inn_ac inn 1
rservop senn inp 1g
rservon senp inn 1g

.nodeset v(o1p)={vdd-1.0} v(o1n)={vdd-1.0} v(o1p_dc)={vdd-1.0} v(o1n_dc)={vdd-1.0} v(senp)=1.5 v(senn)=1.5
+ v(inp)=1.5 v(inn)=1.5 v(xp)={vdd-0.35} v(xn)={vdd-0.35}

.control
op
* the loop must have landed with the inputs near vcm and o1 about a pmos gate drop below avdd
let in_off = abs((v(inp)+v(inn))/2-1.5)
let o1_drop = v(avdd)-(v(o1p)+v(o1n))/2
if in_off gt 0.05 or o1_drop lt 0.6 or o1_drop gt 1.6
  echo "Error: wrong operating point, inputs $&in_off V from vcm, o1 $&o1_drop V below avdd"
else
  ac dec 40 1k 1g
  let gain = (v(o1p)-v(o1n))/(v(srcp)-v(srcn))
  let gain_mag = db(gain)
  meas ac gain_o1_db find gain_mag at=1k
  meas ac gbw_o1 when gain_mag=0
  let gbw_o1_mhz = gbw_o1/1e6
  echo "gain_o1_db = $&gain_o1_db"
  echo "gbw_o1_mhz = $&gbw_o1_mhz"
end
.endc
.end
