* the loop bench's analyses and figures: pm_deg, cm_pm_deg and aux_pm_deg; a margin outside 0 to
* 180 deg is a reversed loop, and a loop without a crossover gives no margin

* 1 while the outputs are held apart, for the nodesets of that operating point
.param held=0

.control
* differential loop at rest
ac dec 20 1k 1g
alter @vzdp[acmag]=0
alter @vzdn[acmag]=0
alter @izdp[acmag]=0.5
alter @izdn[acmag]=-0.5
ac dec 20 1k 1g
let tv = -(ac1.v(jdp)-ac1.v(jdn))/(ac1.v(ampp)-ac1.v(ampn))
* both currents are taken as leaving the injection node, toward the return and toward the gates, so
* their ratio is positive; the gates draw enough current near the crossover for its sign to matter
let ti = (ac2.i(vmdp)-ac2.i(vmdn))/(ac2.i(vzdp)-ac2.i(vzdn))
let t = (tv*ti-1)/(tv+ti+2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let fc_dm = -1
let ph_dm = 0
meas ac fc_dm when tmag=0
meas ac ph_dm find tph when tmag=0
let pm_deg = 180+ph_dm
let crossover_mhz = fc_dm/1e6
if fc_dm gt 0 and pm_deg gt 0 and pm_deg lt 180
  echo "pm_deg = $&pm_deg"
  echo "crossover_mhz = $&crossover_mhz"
else
  echo "Error: the differential loop has no crossover or a margin outside 0 to 180 deg"
end

* common-mode loop at rest
alter @izdp[acmag]=0
alter @izdn[acmag]=0
alter @vzcp[acmag]=1
alter @vzcn[acmag]=1
ac dec 20 1k 1g
alter @vzcp[acmag]=0
alter @vzcn[acmag]=0
alter @izcp[acmag]=1
alter @izcn[acmag]=1
ac dec 20 1k 1g
let tv = -(ac3.v(jcp)+ac3.v(jcn))/(ac3.v(senp)+ac3.v(senn))
let ti = (ac4.i(vmcp)+ac4.i(vmcn))/(ac4.i(vzcp)+ac4.i(vzcn))
let t = (tv*ti-1)/(tv+ti+2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let fc_cm0 = -1
let ph_cm0 = 0
meas ac fc_cm0 when tmag=0
meas ac ph_cm0 find tph when tmag=0
let cm_rest = 180+ph_cm0
let cm_rest_valid = fc_cm0 gt 0 and cm_rest gt 0 and cm_rest lt 180
if cm_rest_valid
  echo "cm_pm_rest_deg = $&cm_rest"
end

* v-to-i loop of the trim dac, at rest
alter @izcp[acmag]=0
alter @izcn[acmag]=0
alter @iaux[acmag]=1e-6
ac dec 20 1k 1g
let t = v(xamp.xtrim.sense)/(v(xamp.xtrim.vref)-v(xamp.xtrim.sense))
let tmag = db(t)
let tph = 180/pi*cph(t)
let fc_aux = -1
let ph_aux = 0
meas ac fc_aux when tmag=0
meas ac ph_aux find tph when tmag=0
let aux_pm_deg = 180+ph_aux
if fc_aux gt 0 and aux_pm_deg gt 0 and aux_pm_deg lt 180
  echo "aux_pm_deg = $&aux_pm_deg"
else
  echo "Error: the v-to-i loop has no crossover or a margin outside 0 to 180 deg"
end

* outputs held 0.75 V either side of vcm; the 100 ohm sources leave a gain of 0.99 from vdiff, and
* o1 moves by less than 0.1 V from the state checked at rest (op1). The common mode is printed but
* not checked, because how far it moves at this swing depends on the cmfb pairs' input range.
alterparam held=1
reset
alter vdiff dc=1.5
op
let held_dm_error = abs(v(outp)-v(outn)+1.485)
let held_cm_error = (v(outp)+v(outn))/2-v(vcm)
let o1_shift = max(abs(v(xamp.o1p)-op1.v(xamp.o1p)), abs(v(xamp.o1n)-op1.v(xamp.o1n)))
echo "held state: output $&held_dm_error V from -1.485 V, common mode $&held_cm_error V from vcm, o1 $&o1_shift V from rest"
if held_dm_error lt 0.1 and o1_shift lt 0.3
  echo "held state: within range"
else
  echo "Error: the held operating point is not the normal closed-loop state, so no further figure is given"
  quit 1
end

* common-mode loop with the outputs held; reset put back every excitation of the deck
alter @vzdp[acmag]=0
alter @vzdn[acmag]=0
alter @vzcp[acmag]=1
alter @vzcn[acmag]=1
ac dec 20 1k 1g
alter @vzcp[acmag]=0
alter @vzcn[acmag]=0
alter @izcp[acmag]=1
alter @izcn[acmag]=1
ac dec 20 1k 1g
let tv = -(ac6.v(jcp)+ac6.v(jcn))/(ac6.v(senp)+ac6.v(senn))
let ti = (ac7.i(vmcp)+ac7.i(vmcn))/(ac7.i(vzcp)+ac7.i(vzcn))
let t = (tv*ti-1)/(tv+ti+2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let fc_cm1 = -1
let ph_cm1 = 0
meas ac fc_cm1 when tmag=0
meas ac ph_cm1 find tph when tmag=0
let cm_swing = 180+ph_cm1
let cm_swing_valid = fc_cm1 gt 0 and cm_swing gt 0 and cm_swing lt 180
if cm_swing_valid
  echo "cm_pm_swing_deg = $&cm_swing"
end

* the worse of the two
let cm_pm_deg = min(ac4.cm_rest, cm_swing)
if ac4.cm_rest_valid and cm_swing_valid
  echo "cm_pm_deg = $&cm_pm_deg"
else
  echo "Error: the common-mode loop has no crossover or a margin outside 0 to 180 deg"
end

rusage time
.endc
