tatfda whole: power-up, calibration by the logic, closed-loop step, untrimmed offset
* supplies ramp over 1 us and rst_n is released at the end of the ramp; the logic runs in
* icarus through d_cosim; cal_done comes near 13.6 us, a 1 V differential step is applied at 14.5 us,
* then rst_n is asserted at 16.5 us so that the offset at the reset code is read at 18 us
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tatfda_cal.vvp"]
.include bench/whole_circuit.spice
.include bench/whole_measure.spice
.end
