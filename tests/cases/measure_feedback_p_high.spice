feedback measure on a known network: the p side's R_f 1 % high, so gain_ratio is 1.005 and pn_balance_pct +1.0
* with no C_f and 0.4 pF on each summing node, beta = 1/(2 + j w R C) for R = 10 kohm, which at
* 30 MHz is 0.4680 at -20.66 deg; the resistor ratios are read at 1 kHz
vinp inp 0 1.5
vinn inn 0 1.5
voutp outp 0 dc 1.5 ac 0.5
voutn outn 0 dc 1.5 ac -0.5
rinp inp sumn 10k
rinn inn sump 10k
rfp outp sumn 10.1k
rfn outn sump 10k
cloadn sumn 0 0.4p
cloadp sump 0 0.4p

.include bench/feedback_measure.spice
.end
