feedback measure on a network whose outputs do not reach the summing nodes, which must give no beta
vinp inp 0 1.5
vinn inn 0 1.5
voutp outp 0 dc 1.5 ac 0.5
voutn outn 0 dc 1.5 ac -0.5
rloadp outp 0 10k
rloadn outn 0 10k
rinp inp sumn 10k
rinn inn sump 10k
rfp outp sumn 1t
rfn outn sump 1t
cloadn sumn 0 0.4p
cloadp sump 0 0.4p
.include bench/feedback_measure.spice
.end
