dac measure on known levels: the lower half is the shorter, one narrow step
* the codes are swept in Gray order as in the dac bench; level(c) = 0.14 mV x (2c - 63) at the
* input, plus 0.1 mV for codes from 41 on, less 0.2 mV for code 10 alone, so the steps are 0.08 mV
* (9 to 10), 0.48 mV (10 to 11) and 0.38 mV (40 to 41), the span up 8.92 mV and down 8.82 mV
vcode code 0 0
bt0 t0 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-1)/2))
bt1 t1 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-2)/4))
bt2 t2 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-4)/8))
bt3 t3 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-8)/16))
bt4 t4 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-16)/32))
bt5 t5 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-32)/64))
blevel level 0 v=0.14m*(2*(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5))-63)+0.1m*u((v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5))-40.5)-0.2m*u((v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5))-9.5)*u(10.5-(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5)))
vmid mid 0 1.5
eoutp outp mid level 0 1
eoutn outn mid level 0 -1
.include bench/dac_measure.spice
.end
