power measure on known loads: 1 mA from avdd, 0.1 mA from dvdd, 6 uA from vcm
* 3.3 kohm on avdd at 3.3 V and 12 kohm on dvdd at 1.2 V draw 3.42 mW; vcm's 1.5 V source feeds
* 250 kohm through the bench's 100 ohm, 5.9976 uA, which is not supply power
vavdd avdd 0 pwl(0 0 1u 3.3)
vdvdd dvdd 0 pwl(0 0 1u 1.2)
vvcm vcmsrc 0 1.5
rvcm vcmsrc vcm 100
ravdd avdd 0 3.3k
rdvdd dvdd 0 12k
rvcmload vcm 0 250k
.include bench/power_measure.spice
.end
