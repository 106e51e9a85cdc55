track_hold settling and pedestal
.option method=gear reltol=1e-4
* KLU solves the same equations as the default sparse solver, a tenth to a fifth faster here.
.option klu

* The second run's source impedance, the largest that the datasheet allows
.param rbig=10k
.csparam rbig={rbig}

* SUPPLIES AND BIAS
va avdd 0 {vdd}
vd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* SOURCE
* Each track window starts 20 mV low and steps to its level; the level then holds to the hold edge.
vsrc src 0 pwl(0 0.23 0.3u 0.23 0.301u 0.25
+ 1.1u 0.25 1.101u 0.48 1.8u 0.48 1.801u 0.5
+ 2.6u 0.5 2.601u 0.73 3.3u 0.73 3.301u 0.75
+ 4.1u 0.75 4.101u 0.98 4.8u 0.98 4.801u 1.0
+ 5.6u 1.0 5.601u 1.23 6.3u 1.23 6.301u 1.25)
rsrc src vin 1k

* PHASES THROUGH THE BUFFER AND LEVEL SHIFTER
* cw_* are estimated wire loads, as in the analog top
vsamp samp_drv 0 pulse({vddd} 0 1u 1n 1n 0.499u 1.5u)
rsamp samp_drv samp_a 100
xbuf samp_buf samp_a dvdd 0 sg13g2_buf_1
xshift samp_buf sample sampleb dvdd avdd 0 level_shifter
cw_sample sample 0 20f
cw_sampleb sampleb 0 20f

xdut vin vhold sample sampleb avdd 0 track_hold

* SIGNAL V-TO-I AS THE LOAD
* Without the DAC, sum rises above its balance at high inputs; the hold node sees only A1.
xa1 vhold src_v gate avdd 0 vbp vi_opamp
xstage gate src_v iout avdd 0 vcasp vi_stage
xres src_v 0 0 vi_resistors
xload iout ref_div avdd 0 sum_load

.control
save v(vhold) v(vin) v(src)

let ln10 = ln(10)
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
let tau_worst = 0
let ped_small = 0
let ped_big = 0
let track_big = 0
let failures = 0

* RUNS
* The 1 kOhm run times the settling, and its steps are held to 0.5 ns: 0.2 ns moved tau by under
* 1% at 40% more CPU. The run with the large source only reads levels, and a 1 ns step moved them
* by 0.02 mV or less.
let run = 0
while run < 2
  if run = 0
    tran 0.2n 7.1u 0 0.5n
  else
    alter rsrc = $&rbig
    tran 0.2n 7.1u 0 1n
  end

  let k = 0
  while k < 5
    let from_time = step_at[k]
    let hold_time = from_time + 0.699u
    let before_hold = hold_time - 2n
    let after_hold = hold_time + 50n
    let near_level = level[k] - 8m
    let close_level = level[k] - 0.8m
    let t_near = -1
    let t_close = -1
    let tracked = -1
    let held = -1
    let source = -1
    meas tran tracked find v(vhold) at=$&before_hold
    meas tran held find v(vhold) at=$&after_hold
    meas tran source find v(src) at=$&after_hold
    let this_level = level[k]
    if run = 0
      meas tran t_near when v(vhold)=$&near_level rise=1 from=$&from_time
      meas tran t_close when v(vhold)=$&close_level rise=1 from=$&from_time
      if t_near > 0 & t_close > t_near & held > 0 & source > 0
        let tau = (t_close - t_near)/ln10
        let pedestal = held - source
        echo "1k: level $&this_level V tau $&tau s pedestal $&pedestal V"
        if tau > tau_worst
          let tau_worst = tau
        end
        if abs(pedestal) > ped_small
          let ped_small = abs(pedestal)
        end
      else
        echo "Error: no settling or pedestal measurement at $&this_level V"
        let failures = failures + 1
      end
    else
      if tracked > 0 & held > 0 & source > 0
        let pedestal = held - source
        let track_error = tracked - source
        echo "$&rbig Ohm: level $&this_level V tracking $&track_error V pedestal $&pedestal V"
        if abs(pedestal) > ped_big
          let ped_big = abs(pedestal)
        end
        if abs(track_error) > track_big
          let track_big = abs(track_error)
        end
      else
        echo "Error: no pedestal measurement at $&this_level V with $&rbig Ohm"
        let failures = failures + 1
      end
    end
    let k = k + 1
  end
  let run = run + 1
end

if failures = 0
  let th_tau_ns = tau_worst*1e9
  let th_pedestal_1k_mv = ped_small*1e3
  let th_pedestal_mv = ped_big*1e3
  let th_track_mv = track_big*1e3
  echo "th_tau_ns = $&th_tau_ns"
  echo "th_pedestal_1k_mv = $&th_pedestal_1k_mv"
  echo "th_pedestal_mv = $&th_pedestal_mv"
  echo "th_track_mv = $&th_track_mv"
end
.endc
.end
