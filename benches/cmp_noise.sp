comparator input noise, an estimate from .noise
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
va avdd 0 {vdd}
vd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* SUMMING NODE AND ITS TWIN
* The noise source sits in series with sum, so the input-referred figure is in sum - ref_div.
* The V-to-I output and the DAC feed sum through cascodes, so their current noise is left out.
xload sum_int ref_div avdd 0 sum_load
vtest sum_int sum dc 0 ac 1

* ESTIMATED WIRE LOADS, as in the analog top (400 um routes at about 0.2 fF/um)
cw_sum sum 0 80f
cw_ref_div ref_div 0 80f

* COMPARATOR IN PRECHARGE
* ngspice has no periodic noise analysis, so the StrongARM is held in reset and the preamplifier's
* output noise, integrated over its own bandwidth and divided by its gain, stands for the
* decision noise. The latch's own noise, divided by the preamplifier's gain, is left out.
vclk clk_drv 0 0
rclk clk_drv clk 100
xdut sum ref_div clk dout avdd dvdd 0 vbn comparator
xbuf buf_out dout dvdd 0 sg13g2_buf_1

.option rshunt=1e12
.nodeset v(vbp)={vdd-1.2} v(vbn)=1.1 v(vcasp)={vdd-1.7} v(xdut.tail)=0.75

.control
* from 20 Hz, the inverse of the sine's 50 ms record
noise v(xdut.pa_p, xdut.pa_n) vtest dec 20 20 20g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let noise_uv = 1e6 * noise2.onoise_total / gain
echo "cmp_noise_uv = $&noise_uv"
echo "cmp_noise_gain = $&gain"
.endc
.end
