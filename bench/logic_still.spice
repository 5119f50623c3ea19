* the logic's outputs held at their reset state through 100 ohm: closed loop at code 32;
* the four lower thermometer cells rise with the supply over tramp
vlow low 0 0
vhigh high 0 pwl(0 0 {tramp} {dvdd})
rt0 low trim0 100
rt1 low trim1 100
rt2 low trim2 100
rth0 high therm0 100
rth1 high therm1 100
rth2 high therm2 100
rth3 high therm3 100
rth4 low therm4 100
rth5 low therm5 100
rth6 low therm6 100
rcal low cal 100
rrst low s_rst 100
rsh low shift 100
rclk low comp_clk 100
