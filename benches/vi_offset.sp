vi_offset: input-referred intercept of A1 with the signal vi_stage and R1

* BIAS AND SUPPLY
vdd avdd 0 {vdd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT
.param vin=0.75
vin in 0 {vin}
xrs in vhold 0 rppd w=2e-6 l=7.45e-6 m=1 b=0
xch vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* SIGNAL V-TO-I
xa1 vhold src gate avdd 0 vbp vbn vi_opamp
xstage gate src iout avdd 0 vcasp vi_stage
xres src ref 0 vi_resistors

* SUMMING NODE
* The DAC is stood in for by a sink at balance (vhold/20k) so that sum stays near avdd/2.
vsense iout sum 0
xra avdd sum 0 rppd w=1e-6 l=154.5e-6 m=1 b=0
xrb sum 0 0 rppd w=1e-6 l=154.5e-6 m=1 b=0
xcs sum 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
bdac sum 0 i=v(vhold)/20e3

.option method=gear reltol=1e-4
.save v(vhold) i(vsense)

.control
* line through the end points, zero-current input in mV
dc vin 0.25 1.25 1.0
let x = v(vhold)
let y = i(vsense)
let intercept = 1e3 * (x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))
let slope = (y[1] - y[0]) / (x[1] - x[0])
echo "vi_intercept_mv = $&intercept"
let slope_us = 1e6 * slope
echo "vi_slope_us = $&slope_us"
.endc
.end
