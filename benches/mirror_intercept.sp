mirror_intercept: signal mirror's share of the input intercept, A1 with the drawn vi_stage and R1

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT
vin in 0 0.25
xrs in vhold 0 rppd w=2e-6 l=7.45e-6 m=1 b=0
xch vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* SIGNAL V-TO-I
* The follower's current is sensed between src and R1; R2 stays in place without its stage.
xa1 vhold sig_src sig_gate avdd 0 vbp vi_opamp
xvi_sig sig_gate src_pin iout avdd 0 vcasp vi_stage
vsense_in src_pin sig_src 0
xres sig_src ref_src 0 vi_resistors

* SUMMING NODE
* The DAC would balance the node at the comparator's trip; here a source holds it at avdd/2.
xload sum ref_div avdd 0 sum_load
vsense_out iout sum 0
vsum sum 0 {vdd/2}

.option method=gear reltol=1e-4
.save v(vhold) i(vsense_in) i(vsense_out)

.control
dc vin 0.25 1.25 0.25

* ZERO-CURRENT INPUTS OF BOTH LINES
* The row takes the line through the ends of the range, as the converter's offset bench does,
* so that the figure is the mirror's share of that offset. The least-squares line over all five
* levels is printed beside it, and reads higher because the error is not linear in the current.
let x = v(vhold)
let input = i(vsense_in)
let output = i(vsense_out)
let last = length(x) - 1
let zero_in = x[0] - input[0] * (x[last] - x[0]) / (input[last] - input[0])
let zero_out = x[0] - output[0] * (x[last] - x[0]) / (output[last] - output[0])
let shift = 1e3 * (zero_out - zero_in)
echo "mirror_intercept_mv = $&shift"

let xm = mean(x)
let slope_in = mean((x - xm) * (input - mean(input))) / mean((x - xm) * (x - xm))
let slope_out = mean((x - xm) * (output - mean(output))) / mean((x - xm) * (x - xm))
let fitted = 1e3 * ((xm - mean(output) / slope_out) - (xm - mean(input) / slope_in))
echo "mirror_intercept_fit_mv = $&fitted"
let gain = slope_out / slope_in
echo "mirror_gain = $&gain"
.endc
.end
