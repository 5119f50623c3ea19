power measure on known loads: avdd takes 2 mA back from a current source
* as the resistor case with 2 mA pushed into avdd, so avdd takes power back and no figure may
* come out
vavdd avdd 0 pwl(0 0 1u 3.3)
vdvdd dvdd 0 pwl(0 0 1u 1.2)
vvcm vcmsrc 0 1.5
rvcm vcmsrc vcm 100
ravdd avdd 0 3.3k
ipush 0 avdd 2m
rdvdd dvdd 0 12k
rvcmload vcm 0 250k
.include bench/power_measure.spice
.end
