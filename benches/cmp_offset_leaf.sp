comparator trip point referred to its inputs, a bisection within one transient
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
va avdd 0 {vdd}
vd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* CLOCK THROUGH THE BUFFER AND LEVEL SHIFTER
* The comparator takes the shifter's complement output, so the dvdd clock is low to strobe.
vclk clk_drv 0 pulse({vddd} 0 120n 1n 1n 249n 500n)
rclk clk_drv clk_a 100
xbuf_clk clk_buf clk_a dvdd 0 sg13g2_buf_1
xshift clk_buf clk_hv clk dvdd avdd 0 level_shifter
cw_clk clk 0 40f

* INPUTS
* 20 kOhm, the Thevenin resistance of sum and of ref_div, about the balance at avdd/2, with
* the 80 fF route load that the top puts on sum and ref_div
vp drive_p 0 {vdd/2}
vn drive_n 0 {vdd/2}
rp drive_p inp 20k
rn drive_n inn 20k
cw_inp inp 0 80f
cw_inn inn 0 80f

* COMPARATOR AND ITS LOAD
xdut inp inn clk dout avdd dvdd 0 vbn comparator
xbuf buf_out dout dvdd 0 sg13g2_buf_1

.option rshunt=1e12
.nodeset v(vbp)={vdd-1.2} v(vbn)=1.1 v(vcasp)={vdd-1.7} v(xdut.tail)=0.75

.control
save v(dout) v(dvdd) v(avdd) v(inp) v(inn)
let half_supply = 0
let value = 0
let value_p = 0
let value_n = 0
let low = -10m
let high = 10m
let low_tried = 0
let high_tried = 0
let missing = 0
let steps = 10
let k = 0
let t_read = 0
let t_from = 0
let t_to = 0
let t_stop = 0
let t_end = steps*500n
let rows = 0
let rows_now = 0
let t_last = 0
let trip = 0

* BISECTION
* Trial k strobes 120 ns into cycle k. The run stops 5 ns after the decision is read, the next
* difference is set, and the input settles through 340 ns of precharge before the next strobe.
* A bracket end is the mean of inp - inn over the 100 ns before its strobe, so the kickback that
* the sources' resistance lets through counts in it. Ten trials over +-10 mV resolve 0.02 mV.
* The first trial strobes equal sources; each later one the middle of the bracket.
let k = 0
while k lt steps
  let t_read = k*500n + 175n
  let t_from = k*500n + 20n
  let t_to = k*500n + 120n
  let t_stop = k*500n + 180n
  delete all
  stop when time > $&t_stop
  if k = 0
    tran 5n $&t_end
  else
    resume
  end

  * A trial reads only a run that went on past its stop.
  let rows_now = length(time)
  let t_last = time[rows_now - 1]
  if rows_now le rows or t_last lt t_stop
    let missing = 1
  end
  let rows = rows_now

  * Each measure starts from a value that fails the trial, so a failed one keeps no old figure.
  let level_dvdd = 0
  let level_avdd = 0
  let level_dout = -1
  let level_input = 1
  meas tran level_dvdd find v(dvdd) at=$&t_read
  meas tran level_avdd find v(avdd) at=$&t_read
  meas tran level_dout find v(dout) at=$&t_read
  let difference = v(inp) - v(inn)
  meas tran level_input avg difference from=$&t_from to=$&t_to
  if level_dout lt 0 or level_dvdd le 0 or level_avdd le 0 or level_input ge 1
    let missing = 1
  end

  * dout is high when inp is above the trip point
  if level_dout gt 0.8*level_dvdd
    let high = level_input
    let high_tried = 1
  else
    if level_dout lt 0.2*level_dvdd
      let low = level_input
      let low_tried = 1
    else
      let missing = 1
    end
  end

  let value = (low + high)/2
  let value_p = level_avdd/2 + value/2
  let value_n = level_avdd/2 - value/2
  alter vp dc = $&value_p
  alter vn dc = $&value_n
  let k = k + 1
end

* FIGURES
if missing
  echo "Error: a trial gave no clean decision or no input"
end
if low_tried = 0 or high_tried = 0
  echo "Error: the trip point lies outside the search range"
end
if missing = 0 and low_tried = 1 and high_tried = 1
  let trip_mv = (low + high)/2*1e3
  let resolution_mv = (high - low)*1e3
  echo "trip_mv = $&trip_mv"
  echo "resolution_mv = $&resolution_mv"
end
.endc
.end
