dac measure on known levels: the upper half is the shorter, one wide step
* the code is swept as in the dac bench; level(c) = 0.14 mV x (2c - 63) at the input, less 0.1 mV
* for codes up to 20, so the step from 20 to 21 is 0.38 mV, the others 0.28 mV, the span up 8.82 mV
* and down 8.92 mV
vcode code 0 0
blevel level 0 v=0.14m*(2*v(code)-63)-0.1m*u(20.5-v(code))
vmid mid 0 1.5
eoutp outp mid level 0 1
eoutn outn mid level 0 -1
.include bench/dac_measure.spice
.end
