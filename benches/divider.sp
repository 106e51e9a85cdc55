divider: sum - ref_div of the drawn sum_load, no signal current, comparator on both nodes

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* LOAD AND ITS NEXT STAGE
* The mirror and the DAC are off, so nothing but the dividers sets sum; the comparator, held
* in precharge, puts its preamp gates on both nodes as in the converter.
xdut sum ref_div avdd 0 sum_load
xcmp sum ref_div clk_hvb cmp_raw avdd dvdd 0 vbn comparator
vclk clk_s 0 0
rclk clk_s clk_hvb 100

.option method=gear reltol=1e-4
.control
op
let offset = (v(sum) - v(ref_div)) * 1000
let middle = v(sum)
echo "divider_mv = $&offset"
echo "sum_v = $&middle"
.endc
.end
