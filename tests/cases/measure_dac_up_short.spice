dac measure on known levels: the upper half is the shorter, one wide step
* the codes are swept in Gray order as in the dac bench; level(c) = 0.14 mV x (2c - 63) at the
* input, less 0.1 mV for codes up to 20, so the step from 20 to 21 is 0.38 mV, the others 0.28 mV,
* the span up 8.82 mV and down 8.92 mV
vcode code 0 0
bt0 t0 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-1)/2))
bt1 t1 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-2)/4))
bt2 t2 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-4)/8))
bt3 t3 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-8)/16))
bt4 t4 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-16)/32))
bt5 t5 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-32)/64))
blevel level 0 v=0.14m*(2*(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5))-63)-0.1m*u(20.5-(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5)))
vmid mid 0 1.5
eoutp outp mid level 0 1
eoutn outn mid level 0 -1
.include bench/dac_measure.spice
.end
