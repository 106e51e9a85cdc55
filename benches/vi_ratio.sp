vi_ratio: R1/R2 of the drawn vi_resistors, driven by both V-to-I loops

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT AND REFERENCE
vin in 0 1.0
xrs in vhold 0 rppd w=2e-6 l=7.45e-6 m=1 b=0
vref_src vref_s 0 1.0
rref vref_s vref 200

* V-TO-I LOOPS
* The sense sources sit between each follower's source and the resistor, so the op-amps hold
* the resistor's own top end.
xa1 vhold sig sig_gate avdd 0 vbp vi_opamp
xvi_sig sig_gate sig_src iout avdd 0 vcasp vi_stage
vsig sig_src sig 0
xa2 vref ref ref_gate avdd 0 vbp vi_opamp
xvi_ref ref_gate ref_src mref avdd 0 vcasp vi_stage
vref_sense ref_src ref 0
xdut sig ref 0 vi_resistors

* MIRROR OUTPUTS
* Held near their working levels; the resistors never see them.
vsum iout 0 {vdd/2}
vmref mref 0 1.1

.option method=gear reltol=1e-4
.control
dc vin 0.75 1.25 0.25
let r1 = v(sig) / i(vsig)
let r2 = v(ref) / i(vref_sense)
let error = (r1 / r2 * 0.995 - 1) * 100
let low = error[0]
let mid = error[1]
let high = error[2]
let i1_low = i(vsig)[0] * 1e6
let i1_high = i(vsig)[2] * 1e6
let i2 = i(vref_sense)[1] * 1e6
echo "ratio_error_pct = $&mid"
echo "ratio_error_37ua_pct = $&low"
echo "ratio_error_62ua_pct = $&high"
echo "r1_current_low_ua = $&i1_low"
echo "r1_current_high_ua = $&i1_high"
echo "r2_current_ua = $&i2"
.endc
.end
