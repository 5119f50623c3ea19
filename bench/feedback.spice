tatfda feedback: feedback factor of the network alone at 30 MHz
* method: each summing node joins its R_in and R_f ends directly, without the switches, and is
* loaded by a cap_cmim of the size of C_f, the 0.4 pF of amplifier input that C_f was sized for.
* The pins are held at 1.5 V through 100 ohm and the outputs are driven differentially at 1.5 V,
* so beta is the differential summing-node voltage over the output voltage.
* gain_ratio is R_f over R_in of each side at 1 kHz, read from the voltages across the two
* resistors, which carry the same current there, and pn_balance_pct compares the two sides.

xdut inp inn outp outn sumn sump sumn sump 0 tatfda_feedback

* amplifier input capacitance
xloadn sumn 0 cap_cmim w=16.3e-6 l=16.3e-6
xloadp sump 0 cap_cmim w=16.3e-6 l=16.3e-6

* pins held, outputs driven
vinp srcp 0 1.5
vinn srcn 0 1.5
rinp srcp inp 100
rinn srcn inn 100
voutp outp 0 dc 1.5 ac 0.5
voutn outn 0 dc 1.5 ac -0.5

.include bench/feedback_measure.spice
.end
