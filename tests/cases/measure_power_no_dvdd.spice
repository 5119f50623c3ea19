power measure on known loads: dvdd has no source
* as the resistor case with dvdd fed by nothing, so its current cannot be read and no figure
* may come out
vavdd avdd 0 pwl(0 0 1u 3.3)
vvcm vcmsrc 0 1.5
rvcm vcmsrc vcm 100
ravdd avdd 0 3.3k
rdvdd dvdd 0 12k
rvcmload vcm 0 250k
.include bench/power_measure.spice
.end
