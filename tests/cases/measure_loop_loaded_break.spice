loop measure on known loops whose breaks load the return: margins of 39.76, 59.14 and 33.30 deg
* as the two-pole case, with each return through a resistor into gates of 1 pF, so the gates draw
* current near the crossover: differential return 4.7 kohm, T = T0 Za/(Za + 4.7k) with Za = 1 Mohm
* parallel to 1 pF, crossover 7.6941 MHz, margin 39.76 deg; common mode returns of 3 kohm into the
* same gates, 59.14 deg at rest and 33.30 deg with the gain at 750; v-to-i 72.98 deg as before.
* A current ratio of the wrong sign reads these as 54.10, 72.80 and 50.56 deg.
.subckt standin_trim gnd
rref vref gnd 1meg
gaux1 gnd a1 vref sense 1m
ra1 a1 gnd 100k
ca1 a1 gnd 15.9155p
gaux2 gnd sense a1 gnd 1m
rs sense gnd 1k
cs sense gnd 5.30516p
.ends
.subckt standin avdd gnd
vo1p o1p avdd -1.05
vo1n o1n avdd -1.05
xtrim gnd standin_trim
.ends

vavdd avdd 0 3.3
vvcm vcm 0 1.5
vmid mid 0 1.5
vdiff diff 0 dc 0 ac 0
xamp avdd 0 standin

* differential loop from the gates back to the summing nodes
rgp ampp mid 1meg
rgn ampn mid 1meg
cgp ampp mid 1p
cgn ampn mid 1p
gdm1 0 d1 ampp ampn 1m
rd1 d1 0 1meg
cd1 d1 0 15.9155p
gdm2 0 d2 d1 0 1m
rd2 d2 0 1k
cd2 d2 0 15.9155p
esp sp mid d2 0 -0.5
esn sn mid d2 0 0.5
rsp sp sump 4.7k
rsn sn sumn 4.7k

* common-mode loop from the sense inputs back to the outputs
rsenp senp mid 1meg
rsenn senn mid 1meg
csenp senp mid 1p
csenn senn mid 1p
gcm1p 0 c1 senp mid 0.5m
gcm1n 0 c1 senn mid 0.5m
rc1 c1 0 300k
cc1 c1 0 17.6839p
bcm2 0 c2 i=1m*(1+v(diff))*v(c1)
rc2 c2 0 1k
cc2 c2 0 7.95775p
bop op 0 v=1.5-v(c2)-0.495*v(diff)
bon on 0 v=1.5-v(c2)+0.495*v(diff)
rop op outp 3k
ron on outn 3k

* breaks as in the loop bench
vmdp jdp sump dc 0
vmdn jdn sumn dc 0
vzdp jdp ampp dc 0 ac 0.5
vzdn jdn ampn dc 0 ac -0.5
izdp 0 jdp dc 0 ac 0
izdn 0 jdn dc 0 ac 0
vmcp jcp outp dc 0
vmcn jcn outn dc 0
vzcp jcp senp dc 0 ac 0
vzcn jcn senn dc 0 ac 0
izcp 0 jcp dc 0 ac 0
izcn 0 jcn dc 0 ac 0
iaux 0 xamp.xtrim.vref dc 0 ac 0

.include bench/op_measure.spice
.include bench/loop_measure.spice
.end
