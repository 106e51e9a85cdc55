loop: loop gain of the signal and reference V-to-I loops by double injection

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT AND REFERENCE
vin in 0 0.75
xrs in vhold 0 rppd w=2e-6 l=7.45e-6 m=1 b=0
xch vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
vref_src vref_s 0 1.0
rref vref_s vref 200

* SIGNAL LOOP, BROKEN AT THE A1 FEEDBACK INPUT
xa1 vhold fbs sig_gate avdd 0 vbp vi_opamp
xvi_sig sig_gate sig_src iout avdd 0 vcasp vi_stage
vis fbs sig_src dc 0 ac 0
iis 0 fbs dc 0 ac 0
vsense iout sum 0

* REFERENCE LOOP, BROKEN AT THE A2 FEEDBACK INPUT
xa2 vref fbr ref_gate avdd 0 vbp vi_opamp
xvi_ref ref_gate ref_src mref avdd 0 vcasp vi_stage
vir fbr ref_src dc 0 ac 0
iir 0 fbr dc 0 ac 0
xres sig_src ref_src 0 vi_resistors

* CURRENT DAC
xarray mref ped b0 b1 b2 b3 b4 b5 b6 b7 0 dac_array
xsteer ped b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ sum avdd 0 vbp dac_steering

* BIT DRIVES AT AVDD LEVEL
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
vd6 d6s 0 0
vd7 d7s 0 0
vdb0 db0s 0 {vdd}
vdb1 db1s 0 {vdd}
vdb2 db2s 0 {vdd}
vdb3 db3s 0 {vdd}
vdb4 db4s 0 {vdd}
vdb5 db5s 0 {vdd}
vdb6 db6s 0 {vdd}
vdb7 db7s 0 {vdd}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rd6 d6s d6 1k
rd7 d7s d7 1k
rdb0 db0s db0 1k
rdb1 db1s db1 1k
rdb2 db2s db2 1k
rdb3 db3s db3 1k
rdb4 db4s db4 1k
rdb5 db5s db5 1k
rdb6 db6s db6 1k
rdb7 db7s db7 1k

* SUMMING NODE AND COMPARATOR
xload sum ref_div avdd 0 sum_load
xcmp sum ref_div clk_hvb cmp_raw avdd dvdd 0 vbn comparator
xbuf_cmp cmp cmp_raw dvdd 0 sg13g2_buf_1

* COMPARATOR CLOCK IN PRECHARGE
* The comparator takes the complement output of the clock shifter, so precharge is this pin low.
vclk clk_s 0 0
rclk clk_s clk_hvb 100

* WIRE LOADS AS IN THE TOP
* (the array's master gate line, ped and bit lines take theirs from its extraction)
cw_sum sum 0 80f
cw_ref_div ref_div 0 80f
cw_clk_hvb clk_hvb 0 40f
cw_vhold vhold 0 10f
cw_sig_src sig_src 0 20f
cw_ref_src ref_src 0 20f

.option method=gear reltol=1e-4

.control
let vhigh = @vavdd[dc]

* SIGNAL LOOP AT EACH LEVEL
* Middlebrook double injection: tv from the voltage run, ti from the current run
foreach level 0.25 0.75 1.25
  alter vin dc = $level
  * balancing code
  let code = floor(($level - 0.25) * 256)
  let code = code - (code gt 255) * (code - 255)
  foreach bit 0 1 2 3 4 5 6 7
    let high = vhigh * (floor(code / 2^$bit) % 2)
    let low = vhigh - high
    alter vd$bit dc = $&high
    alter vdb$bit dc = $&low
  end

  alter vis acmag = 1
  alter iis acmag = 0
  ac dec 40 100 1g
  let tv = -v(sig_src) / v(fbs)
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

* REFERENCE LOOP AT MID-RANGE, CODE 128
alter vin dc = 0.75
foreach bit 0 1 2 3 4 5 6
  alter vd$bit dc = 0
  alter vdb$bit dc = $&vhigh
end
alter vd7 dc = $&vhigh
alter vdb7 dc = 0
alter vis acmag = 0
alter iis acmag = 0

alter vir acmag = 1
alter iir acmag = 0
ac dec 40 100 1g
let tv = -v(ref_src) / v(fbr)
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
