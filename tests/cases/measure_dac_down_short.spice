dac measure on known levels: the lower half is the shorter, one narrow step
* the code is swept as in the dac bench; level(c) = 0.14 mV x (2c - 63) at the input, plus 0.1 mV
* for codes from 41 on, less 0.2 mV for code 10 alone, so the steps are 0.08 mV (9 to 10), 0.48 mV
* (10 to 11) and 0.38 mV (40 to 41), the span up 8.92 mV and down 8.82 mV
vcode code 0 0
blevel level 0 v=0.14m*(2*v(code)-63)+0.1m*u(v(code)-40.5)-0.2m*u(v(code)-9.5)*u(10.5-v(code))
vmid mid 0 1.5
eoutp outp mid level 0 1
eoutn outn mid level 0 -1
.include bench/dac_measure.spice
.end
