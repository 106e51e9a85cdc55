pegsar level shifter, delay into 0.2 pF and lowest working dvdd

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* STIMULUS
vsrc src 0 pulse(0 {vddd} 20n 1n 1n 99n 200n)
rsrc src a 1k
xbuf in a dvdd 0 sg13g2_buf_1

* DEVICE AND LOAD
xdut in out outb dvdd avdd 0 level_shifter
xcout out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcoutb outb 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1

.option method=gear reltol=1e-4
.save v(in) v(out) v(outb) v(dvdd) v(avdd)

.control
tran 20p 240n

* DELAY AT THE CORNER
meas tran vd find v(dvdd) at=1n
meas tran va find v(avdd) at=1n
let hd = vd / 2
let ha = va / 2
meas tran out_rise trig v(in) val=hd rise=1 targ v(out) val=ha rise=1
meas tran out_fall trig v(in) val=hd fall=1 targ v(out) val=ha fall=1
meas tran outb_fall trig v(in) val=hd rise=1 targ v(outb) val=ha fall=1
meas tran outb_rise trig v(in) val=hd fall=1 targ v(outb) val=ha rise=1
let worst = out_rise
if out_fall > worst
  let worst = out_fall
end
if outb_fall > worst
  let worst = outb_fall
end
if outb_rise > worst
  let worst = outb_rise
end
let delay_ns = worst * 1e9
echo "shifter_delay_ns = $&delay_ns"

* DVDD SWEEP
* Step dvdd down from the corner's value and stop at the first level where an
* output no longer reaches 10 % of its rail after each input edge. Values are
* kept in shell variables because each tran opens a new plot.
let top_v = 0.9 * va
let bottom_v = 0.1 * va
set top = $&top_v
set bottom = $&bottom_v
set level = $&vd
set dvdd_ok = 0
set steps = 0
while $steps < 16
  alter vdvdd dc = $level
  alter @vsrc[pulse] = [ 0 $level 20n 1n 1n 99n 200n ]
  * The sweep reads settled levels only, so its steps are capped at 0.5 ns instead of the delay
  * run's 20 ps: the same lowest dvdd at three corners, in a sixth of the time.
  tran 20p 240n 0 0.5n
  meas tran hi_out find v(out) at=118n
  meas tran lo_outb find v(outb) at=118n
  meas tran lo_out find v(out) at=218n
  meas tran hi_outb find v(outb) at=218n
  if hi_out < $top or hi_outb < $top or lo_out > $bottom or lo_outb > $bottom
    break
  end
  set dvdd_ok = $level
  let next_level = $level - 0.05
  set level = $&next_level
  let next_steps = $steps + 1
  set steps = $&next_steps
end
if $dvdd_ok > 0
  echo "shifter_dvdd_min_v = $dvdd_ok"
else
  echo "shifter_dvdd_min_v failed: no switching at the corner's own dvdd"
end
.endc
.end
