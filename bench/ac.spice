tatfda ac: open-loop differential gain, unity-gain frequency and the nulling resistor
* the loop is opened for ac by an rc servo at the amplifier's inputs, so the
* amplifier drives R_f, the comparator and 2 pF while its dc point stays closed-loop
.include bench/ac_circuit.spice

.include bench/op_measure.spice
.include bench/ac_measure.spice

.end
