track_hold settling and pedestal
.option method=gear reltol=1e-4

* SUPPLY
va avdd 0 {vdd}

* SOURCE
* Each track window starts 20 mV low and steps to its level; the level then holds to the hold edge.
vsrc src 0 pwl(0 0.23 0.3u 0.23 0.301u 0.25
+ 1.1u 0.25 1.101u 0.48 1.8u 0.48 1.801u 0.5
+ 2.6u 0.5 2.601u 0.73 3.3u 0.73 3.301u 0.75
+ 4.1u 0.75 4.101u 0.98 4.8u 0.98 4.801u 1.0
+ 5.6u 1.0 5.601u 1.23 6.3u 1.23 6.301u 1.25)
rsrc src vin 1k

* PHASES
vsamp samp_drv 0 pulse({vdd} 0 1u 1n 1n 0.499u 1.5u)
vsampb sampb_drv 0 pulse(0 {vdd} 1u 1n 1n 0.499u 1.5u)
rsamp samp_drv sample 500
rsampb sampb_drv sampleb 500

xdut vin vhold sample sampleb avdd 0 track_hold

* OP-AMP INPUT GATE
vload_bias load_bias 0 2.0
xload load_bias vhold load_bias avdd sg13_hv_pmos w=20u l=2u ng=2 m=1

.control
save v(vhold) v(vin) v(src)
tran 0.2n 7.1u

let ln10 = ln(10)
let tau_worst = 0
let ped_worst = 0
let step_at = vector(5)
let step_at[0] = 0.301u
let step_at[1] = 1.801u
let step_at[2] = 3.301u
let step_at[3] = 4.801u
let step_at[4] = 6.301u
let level = vector(5)
let level[0] = 0.25
let level[1] = 0.5
let level[2] = 0.75
let level[3] = 1.0
let level[4] = 1.25

let k = 0
while k < 5
  let from_time = step_at[k]
  let hold_time = from_time + 0.699u
  let near_level = level[k] - 8m
  let close_level = level[k] - 0.8m
  let after_hold = hold_time + 50n
  meas tran t_near when v(vhold)=$&near_level rise=1 from=$&from_time
  meas tran t_close when v(vhold)=$&close_level rise=1 from=$&from_time
  meas tran held find v(vhold) at=$&after_hold
  meas tran source find v(src) at=$&after_hold
  let tau = (t_close - t_near)/ln10
  let pedestal = held - source
  let this_level = level[k]
  echo "level $&this_level V tau $&tau s pedestal $&pedestal V"
  if tau > tau_worst
    let tau_worst = tau
  end
  if abs(pedestal) > ped_worst
    let ped_worst = abs(pedestal)
  end
  unlet t_near t_close held source
  let k = k + 1
end

let th_tau_ns = tau_worst*1e9
let th_pedestal_mv = ped_worst*1e3
echo "th_tau_ns = $&th_tau_ns"
echo "th_pedestal_mv = $&th_pedestal_mv"
.endc
.end
