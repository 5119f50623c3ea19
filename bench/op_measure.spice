* operating point of the closed-loop amplifier, checked before any small-signal analysis: both
* outputs within 100 mV of vcm, and o1p and o1n between 0.7 and 1.4 V below avdd
.control
op
let out_error = max(abs(v(outp)-v(vcm)), abs(v(outn)-v(vcm)))
let o1_drop = vector(2)
let o1_drop[0] = v(avdd)-v(xamp.o1p)
let o1_drop[1] = v(avdd)-v(xamp.o1n)
let o1_drop_min = vecmin(o1_drop)
let o1_drop_max = vecmax(o1_drop)
echo "op state: outputs $&out_error V from vcm, o1 $&o1_drop_min to $&o1_drop_max V below avdd"

* avdd - o1 is the output device's source-gate voltage, 1.00 to 1.06 V at the three corners, so the
* window leaves about 0.3 V each way for mismatch while a stage without current or on a rail falls
* outside it. The run stops here because every later analysis repeats this operating point.
if out_error lt 0.1 and o1_drop_min gt 0.7 and o1_drop_max lt 1.4
  echo "op state: within range"
else
  echo "Error: the operating point is not the normal closed-loop state, so no figure is given"
  quit 1
end
.endc
