vi_sweep: signal V-to-I transfer, A1 with vi_stage and R1 into the summing node

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT AND REFERENCE
vin in 0 dc 0.25 pwl(0 0.25)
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
xres sig_src ref_src 0 vi_resistors

* CURRENT DAC
xarray mref ped b0 b1 b2 b3 b4 b5 b6 b7 0 dac_array
xsteer ped b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ sum avdd 0 vbp dac_steering

* BIT DRIVES AT AVDD LEVEL
vd0 d0s 0 dc 0 pwl(0 0)
vd1 d1s 0 dc 0 pwl(0 0)
vd2 d2s 0 dc 0 pwl(0 0)
vd3 d3s 0 dc 0 pwl(0 0)
vd4 d4s 0 dc 0 pwl(0 0)
vd5 d5s 0 dc 0 pwl(0 0)
vd6 d6s 0 dc 0 pwl(0 0)
vd7 d7s 0 dc 0 pwl(0 0)
vdb0 db0s 0 dc {vdd} pwl(0 {vdd})
vdb1 db1s 0 dc {vdd} pwl(0 {vdd})
vdb2 db2s 0 dc {vdd} pwl(0 {vdd})
vdb3 db3s 0 dc {vdd} pwl(0 {vdd})
vdb4 db4s 0 dc {vdd} pwl(0 {vdd})
vdb5 db5s 0 dc {vdd} pwl(0 {vdd})
vdb6 db6s 0 dc {vdd} pwl(0 {vdd})
vdb7 db7s 0 dc {vdd} pwl(0 {vdd})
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
* The drives step between levels of the sweep, so each gets a real edge of about 1 ns.
cd0 d0 0 1p
cd1 d1 0 1p
cd2 d2 0 1p
cd3 d3 0 1p
cd4 d4 0 1p
cd5 d5 0 1p
cd6 d6 0 1p
cd7 d7 0 1p
cdb0 db0 0 1p
cdb1 db1 0 1p
cdb2 db2 0 1p
cdb3 db3 0 1p
cdb4 db4 0 1p
cdb5 db5 0 1p
cdb6 db6 0 1p
cdb7 db7 0 1p

* SUMMING NODE AND COMPARATOR
xload sum ref_div avdd 0 sum_load
xcmp sum ref_div clk_hvb cmp_raw avdd dvdd 0 vbn comparator
xbuf_cmp cmp cmp_raw dvdd 0 sg13g2_buf_1

* COMPARATOR CLOCK IN PRECHARGE
* The comparator takes the complement output of the clock shifter, so precharge is this pin low.
vclk clk_s 0 0
rclk clk_s clk_hvb 100

.option method=gear reltol=1e-4
.save v(vhold) v(sig_src) v(sig_gate) v(xvi_sig.fd) i(vsense) @n.xvi_sig.xmf.nsg13_hv_nmos[vdss]
* On the drawn stage's own extraction a probe reaches a device's first finger, which has the
* same bias as every other.
.save @n.xvi_sig.xma.nsg13_hv_pmos[vds] @n.xvi_sig.xma.nsg13_hv_pmos[vdss]
.save @n.xvi_sig.xmac.nsg13_hv_pmos[vds] @n.xvi_sig.xmac.nsg13_hv_pmos[vdss]
.save @n.xvi_sig.xmb.nsg13_hv_pmos[vds] @n.xvi_sig.xmb.nsg13_hv_pmos[vdss]
.save @n.xvi_sig.xmbc.nsg13_hv_pmos[vds] @n.xvi_sig.xmbc.nsg13_hv_pmos[vdss]

.control
let vhigh = @vavdd[dc]

* 1.3 V, DAC AT CODE 255
alter vin dc = 1.3
foreach bit 0 1 2 3 4 5 6 7
  alter vd$bit dc = $&vhigh
  alter vdb$bit dc = 0
end
op
let margin = v(xvi_sig.fd) - v(sig_src) - @n.xvi_sig.xmf.nsg13_hv_nmos[vdss]
echo "follower_margin_1v3_v = $&margin"
let gate = v(sig_gate)
echo "gate_at_1v3_v = $&gate"
destroy all

* CONVERTER RANGE IN 10 MV STEPS, DAC AT THE BALANCING CODE
* The model's benches take 11 points, for the line alone.
* One transient from one operating point holds each level for 1 us and reads every figure at the
* end of its hold, where a fresh op at each level needed gmin stepping on the extracted array. The
* V-to-I loop and the summing node settle in tens of ns after a step.
let points = 101
let hold = 1u
let t_end = points * hold
let t_stop = 0
let t_last = 0
let rows = 0

* LEVELS AS PWL SOURCES
* The input and the drives follow PWL waves set before the run, so every edge is a breakpoint.
* Altered DC values at each stop stopped the run on the follower's isolbox diode once the
* steering latch flipped (design failures, "V-to-I sweep stopped again on the steering latch").
let corners = 2 * points - 1
let wave_t = vector(corners)
let wave_in = vector(corners)
let wave_code = vector(corners)
let step = 0
while step lt points
  let level = 0.25 + step * (1.0 / (points - 1))
  * balancing code
  let code = floor(step * 256 / (points - 1))
  let code = code - (code gt 255) * (code - 255)
  let corner = 2 * step
  if step gt 0
    let wave_t[corner - 1] = step * hold - 1n
    let wave_in[corner - 1] = wave_in[corner - 2]
    let wave_code[corner - 1] = wave_code[corner - 2]
  end
  let wave_t[corner] = step * hold
  let wave_in[corner] = level
  let wave_code[corner] = code
  let step = step + 1
end
let pairs_in = vector(2 * corners)
let k = 0
while k lt corners
  let pairs_in[2 * k] = wave_t[k]
  let pairs_in[2 * k + 1] = wave_in[k]
  let k = k + 1
end
foreach bit 0 1 2 3 4 5 6 7
  let wave_high = vhigh * (floor(wave_code / 2^$bit) % 2)
  let pairs_high = vector(2 * corners)
  let pairs_low = vector(2 * corners)
  let k = 0
  while k lt corners
    let pairs_high[2 * k] = wave_t[k]
    let pairs_high[2 * k + 1] = wave_high[k]
    let pairs_low[2 * k] = wave_t[k]
    let pairs_low[2 * k + 1] = vhigh - wave_high[k]
    let k = k + 1
  end
  let pairs_d$bit = pairs_high
  let pairs_db$bit = pairs_low
end
alter @vin[pwl] = [ $&pairs_in ]
alter @vd0[pwl] = [ $&pairs_d0 ]
alter @vd1[pwl] = [ $&pairs_d1 ]
alter @vd2[pwl] = [ $&pairs_d2 ]
alter @vd3[pwl] = [ $&pairs_d3 ]
alter @vd4[pwl] = [ $&pairs_d4 ]
alter @vd5[pwl] = [ $&pairs_d5 ]
alter @vd6[pwl] = [ $&pairs_d6 ]
alter @vd7[pwl] = [ $&pairs_d7 ]
alter @vdb0[pwl] = [ $&pairs_db0 ]
alter @vdb1[pwl] = [ $&pairs_db1 ]
alter @vdb2[pwl] = [ $&pairs_db2 ]
alter @vdb3[pwl] = [ $&pairs_db3 ]
alter @vdb4[pwl] = [ $&pairs_db4 ]
alter @vdb5[pwl] = [ $&pairs_db5 ]
alter @vdb6[pwl] = [ $&pairs_db6 ]
alter @vdb7[pwl] = [ $&pairs_db7 ]
* the run's operating point at the first level, code 0
alter vin dc = 0.25
foreach bit 0 1 2 3 4 5 6 7
  alter vd$bit dc = 0
  alter vdb$bit dc = $&vhigh
end

* -1 marks a point that was not read; such a point fails the run.
let x = vector(points) * 0 - 1
let y = vector(points) * 0 - 1
let margins = vector(points)
let diode_margins = vector(points)
let mirror_margins = vector(points)
let step = 0
while step lt points
  let t_stop = (step + 1) * hold - 2n
  delete all
  stop when time > $&t_stop
  if step = 0
    tran 1n $&t_end 0 50n
  else
    resume
  end
  * A level is read only from a run that went on past its stop; a restarted or stalled run
  * leaves it at -1.
  let last = length(time) - 1
  let t_last = time[last]
  if last ge rows and t_last ge t_stop
    let x[step] = v(vhold)[last]
    let y[step] = i(vsense)[last]
  end
  let rows = last + 1
  * a device's own figures read while the run is stopped are those of its last point
  let follower_vdss = @n.xvi_sig.xmf.nsg13_hv_nmos[vdss]
  let margins[step] = v(xvi_sig.fd)[last] - v(sig_src)[last] - follower_vdss
  * diode-side PMOS cascode, whose Vds shrinks at low input
  let diode_vds = @n.xvi_sig.xmac.nsg13_hv_pmos[vds]
  let diode_vdss = @n.xvi_sig.xmac.nsg13_hv_pmos[vdss]
  let diode_margins[step] = abs(diode_vds) - abs(diode_vdss)
  * least of the four mirror devices
  let least_here = diode_margins[step]
  let device_margin = abs(@n.xvi_sig.xma.nsg13_hv_pmos[vds]) - abs(@n.xvi_sig.xma.nsg13_hv_pmos[vdss])
  let least_here = least_here - (least_here gt device_margin) * (least_here - device_margin)
  let device_margin = abs(@n.xvi_sig.xmb.nsg13_hv_pmos[vds]) - abs(@n.xvi_sig.xmb.nsg13_hv_pmos[vdss])
  let least_here = least_here - (least_here gt device_margin) * (least_here - device_margin)
  let device_margin = abs(@n.xvi_sig.xmbc.nsg13_hv_pmos[vds]) - abs(@n.xvi_sig.xmbc.nsg13_hv_pmos[vdss])
  let least_here = least_here - (least_here gt device_margin) * (least_here - device_margin)
  let mirror_margins[step] = least_here
  let step = step + 1
end
delete all

* LEAST-SQUARES LINE
if vecmin(x) lt 0 or vecmin(y) lt 0
  echo "Error: a point's op failed"
else
  let xm = mean(x)
  let ym = mean(y)
  let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
  let residual = abs(y - ym - slope * (x - xm))
  let worst = vecmax(residual) / 195.3e-9
  let intercept = ym - slope * xm
  echo "vi_slope_a_per_v = $&slope"
  echo "vi_intercept_a = $&intercept"
  let least = vecmin(margins)
  echo "follower_margin_v = $&least"
  let least_diode = vecmin(diode_margins)
  echo "diode_cascode_margin_v = $&least_diode"
  let least_mirror = vecmin(mirror_margins)
  echo "mirror_margin_v = $&least_mirror"
  echo "vi_error_lsb = $&worst"
end
.endc
.end
