ac measure on a known network: o1 1.6 V below avdd, a stage without its bias
* as the one-pole case with o1 out of its window, so no figure may come out
.subckt standin_stage2 o1n
rz zp o1n 1.5k
.ends
.subckt standin avdd
vo1p o1p avdd -1.6
vo1n o1n avdd -1.6
xstage2 o1n standin_stage2
.ends

vavdd avdd 0 3.3
vvcm vcm 0 1.5
vmid mid 0 1.5
vacp ampp mid dc 0 ac 0.5
vacn ampn mid dc 0 ac -0.5
gfirst 0 x ampp ampn 1m
rx x 0 100meg
cx x 0 5.3052p
eoutp outp mid x 0 0.5
eoutn outn mid x 0 -0.5
xamp avdd standin
irz xamp.o1n xamp.xstage2.zp dc 0 ac 0

.include bench/op_measure.spice
.include bench/ac_measure.spice
.end
