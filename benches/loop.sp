loop: loop gain of the signal and reference V-to-I loops by double injection

* BIAS AND SUPPLY
vdd avdd 0 {vdd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT AND REFERENCE
.param vin=0.75
vin in 0 {vin}
xrs in vhold 0 rppd w=2e-6 l=7.45e-6 m=1 b=0
xch vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
vref refin 0 1.0
xrr refin vref 0 rppd w=2e-6 l=7.45e-6 m=1 b=0

* SIGNAL LOOP, BROKEN AT THE A1 FEEDBACK INPUT
xa1 vhold fbs gate avdd 0 vbp vbn vi_opamp
xstage gate src iout avdd 0 vcasp vi_stage
vis fbs src dc 0 ac 0
iis 0 fbs dc 0 ac 0

* REFERENCE LOOP, BROKEN AT THE A2 FEEDBACK INPUT
xa2 vref fbr rgate avdd 0 vbp vbn vi_opamp
xrstage rgate rsrc riout avdd 0 vcasp vi_stage
vir fbr rsrc dc 0 ac 0
iir 0 fbr dc 0 ac 0
xres src rsrc 0 vi_resistors

* SUMMING NODE
* The DAC is stood in for by a sink at balance (vhold/20k) so that sum stays near avdd/2.
xra avdd sum 0 rppd w=1e-6 l=154.5e-6 m=1 b=0
xrb sum 0 0 rppd w=1e-6 l=154.5e-6 m=1 b=0
xcs sum 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
vsense iout sum 0
bdac sum 0 i=v(vhold)/20e3

* DAC MASTER STAND-IN
* 48/8 diode, 50 uA near 1 V
xmaster riout riout 0 0 sg13_hv_nmos w=48u l=8u ng=8 m=1

.option method=gear reltol=1e-4

.control
* Middlebrook double injection: tv from the voltage run, ti from the current run
foreach level 0.25 0.75 1.25
  alterparam vin = $level
  reset
  alter vis acmag = 1
  alter iis acmag = 0
  ac dec 40 100 1g
  let tv = -v(src) / v(fbs)
  set vplot = $curplot
  alter vis acmag = 0
  alter iis acmag = 1
  ac dec 40 100 1g
  let ti = i(vis) / (1 - i(vis))
  let tv = {$vplot}.tv
  let loop_db = db((tv * ti - 1) / (tv + ti + 2))
  let loop_deg = 180 / pi * cph((tv * ti - 1) / (tv + ti + 2))
  meas ac crossover when loop_db = 0
  meas ac crossover_phase find loop_deg when loop_db = 0
  meas ac low_gain find loop_db at=100
  let pm = 180 + crossover_phase
  echo "pm_signal_deg = $&pm"
  echo "crossover_signal_hz = $&crossover"
  echo "loop_gain_signal_db = $&low_gain"
meas ac phase_cross when loop_deg = -180
meas ac margin_db find loop_db at=phase_cross
let gm_db = -margin_db
echo "gain_margin_signal_db = $&gm_db"
  destroy all
end

alterparam vin = 0.75
reset
alter vis acmag = 0
alter iis acmag = 0
alter vir acmag = 1
alter iir acmag = 0
ac dec 40 100 1g
let tv = -v(rsrc) / v(fbr)
set vplot = $curplot
alter vir acmag = 0
alter iir acmag = 1
ac dec 40 100 1g
let ti = i(vir) / (1 - i(vir))
let tv = {$vplot}.tv
let loop_db = db((tv * ti - 1) / (tv + ti + 2))
let loop_deg = 180 / pi * cph((tv * ti - 1) / (tv + ti + 2))
meas ac crossover when loop_db = 0
meas ac crossover_phase find loop_deg when loop_db = 0
meas ac low_gain find loop_db at=100
let pm = 180 + crossover_phase
echo "pm_reference_deg = $&pm"
echo "crossover_reference_hz = $&crossover"
echo "loop_gain_reference_db = $&low_gain"
meas ac phase_cross when loop_deg = -180
meas ac margin_db find loop_db at=phase_cross
let gm_db = -margin_db
echo "gain_margin_reference_db = $&gm_db"
.endc
.end
