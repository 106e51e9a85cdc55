opamp_offset: input offset of A1 in the signal V-to-I loop, DC at mid-range

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT THROUGH THE SOURCE RESISTANCE
vin in 0 0.75
xrs in vhold 0 rppd w=2e-6 l=7.45e-6 m=1 b=0
xch vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* SIGNAL V-TO-I
xa1 vhold src gate avdd 0 vbp vi_opamp
xvi_sig gate src iout avdd 0 vcasp vi_stage
xres src ref 0 vi_resistors
xload iout ref_div avdd 0 sum_load

* R2 held at the reference level, as A2 holds it
vref_src ref_s 0 1.0
rref ref_s ref 200

.option method=gear reltol=1e-4

.control
op
let offset = 1e3 * (v(src) - v(vhold))
echo "opamp_offset_mv = $&offset"
.endc
.end
