vi_offset: input-referred intercept of A1 with the signal vi_stage and R1

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT AND REFERENCE
vin in 0 0.25
xrs in vhold 0 rppd w=2e-6 l=7.45e-6 m=1 b=0
xch vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
vref_src vref_s 0 1.0
rref vref_s vref 200

* SIGNAL V-TO-I
xa1 vhold sig_src sig_gate avdd 0 vbp vi_opamp
xvi_sig sig_gate sig_src iout avdd 0 vcasp vi_stage
vsense iout sum 0

* REFERENCE V-TO-I
xa2 vref ref_src ref_gate avdd 0 vbp vi_opamp
xvi_ref ref_gate ref_src mref avdd 0 vcasp vi_stage
* R1's current, for the mirror's slope and R1 in the gain parts
vr1 sig_src r1_top 0
xres r1_top ref_src 0 vi_resistors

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

.option method=gear reltol=1e-4
* KLU solves the same equations as the default sparse solver, a tenth to a fifth faster here.
.option klu
.save v(vhold) v(sig_src) i(vsense) i(vr1)

.control
* ENDS OF THE RANGE, DAC AT CODES 0 AND 255
let vhigh = @vavdd[dc]
* -1 marks a point whose op failed; such a point fails the run.
let x = vector(2) * 0 - 1
let y = vector(2) * 0 - 1
let r1_current = vector(2) * 0 - 1
let r1_ohm = -1
let point = 0
foreach level 0.25 1.25
  * balancing code
  let code = floor(($level - 0.25) * 256)
  let code = code - (code gt 255) * (code - 255)
  foreach bit 0 1 2 3 4 5 6 7
    let high = vhigh * (floor(code / 2^$bit) % 2)
    let low = vhigh - high
    alter vd$bit dc = $&high
    alter vdb$bit dc = $&low
  end
  alter vin dc = $level
  op
  let x[point] = v(vhold)
  let y[point] = i(vsense)
  let r1_current[point] = i(vr1)
  let r1_ohm = v(sig_src) / i(vr1)
  let point = point + 1
  destroy all
end

* LINE THROUGH THE END POINTS, ZERO-CURRENT INPUT IN MV
if vecmin(x) lt 0 or vecmin(y) lt 0 or vecmin(r1_current) lt 0
  echo "Error: an end point's op failed"
else
  let intercept = 1e3 * (x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))
  let slope = (y[1] - y[0]) / (x[1] - x[0])
  echo "vi_intercept_mv = $&intercept"
  let slope_us = 1e6 * slope
  echo "vi_slope_us = $&slope_us"
  let mirror_slope_pct = 100 * ((y[1] - y[0]) / (r1_current[1] - r1_current[0]) - 1)
  echo "sig_mirror_slope_pct = $&mirror_slope_pct"
  echo "r1_ohm = $&r1_ohm"
end
.endc
.end
