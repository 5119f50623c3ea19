dac measure on known levels: the upper half is the shorter, one wide step
* the codes are swept as in the dac bench, one unary cell at a time with bits 0 to 2 in Gray order;
* level(c) = 0.14 mV x (2c - 63) at the input, less 0.1 mV for codes up to 20, so the step from
* 20 to 21 is 0.38 mV, the others 0.28 mV, the span up 8.82 mV and down 8.92 mV
vcode code 0 0
bg0 g0 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-1)/2))
bg1 g1 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-2)/4))
bg2 g2 0 v=0.5+0.5*tanh(1000*sin(pi*(v(code)+0.5-4)/8))
bu0 u0 0 v=0.5+0.5*tanh(1000*(v(code)-7.5))
bu1 u1 0 v=0.5+0.5*tanh(1000*(v(code)-15.5))
bu2 u2 0 v=0.5+0.5*tanh(1000*(v(code)-23.5))
bu3 u3 0 v=0.5+0.5*tanh(1000*(v(code)-31.5))
bu4 u4 0 v=0.5+0.5*tanh(1000*(v(code)-39.5))
bu5 u5 0 v=0.5+0.5*tanh(1000*(v(code)-47.5))
bu6 u6 0 v=0.5+0.5*tanh(1000*(v(code)-55.5))
bsum sum 0 v=v(g0)+2*v(g1)+4*v(g2)+8*(v(u0)+v(u1)+v(u2)+v(u3)+v(u4)+v(u5)+v(u6))
blevel level 0 v=0.14m*(2*v(sum)-63)-0.1m*u(20.5-v(sum))
vmid mid 0 1.5
eoutp outp mid level 0 1
eoutn outn mid level 0 -1
.include bench/dac_measure.spice
.end
