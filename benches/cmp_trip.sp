comparator trip point from the summing-node networks
.option method=gear reltol=1e-4
* KLU solves the same equations as the default sparse solver, about a tenth faster on a netlist
* this size with every array unit its own device.
.option klu

* SUPPLIES
va avdd 0 {vdd}
vd dvdd 0 {vddd}

* BIAS
xbias avdd 0 vbp vbn vcasp bias

* CLOCK THROUGH THE BUFFER AND LEVEL SHIFTER
* The comparator takes the shifter's complement output, so the dvdd clock is low to strobe.
* The first strobe comes 250 ns late, so the input set from the operating point settles first.
vclk clk_drv 0 pulse({vddd} 0 370n 1n 1n 249n 500n)
rclk clk_drv clk_a 100
xbuf_clk clk_buf clk_a dvdd 0 sg13g2_buf_1
xshift clk_buf clk_hv clk dvdd avdd 0 level_shifter
cw_clk clk 0 40f

* HELD INPUT AND REFERENCE
* The search starts from 0.7538 V, the balance at code 128 with the designed -0.5 % gain.
vin vin_drv 0 0.7538
rin vin_drv vhold 1k
xchold vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
vref vref_drv 0 1.0
rref vref_drv vref 200

* SIGNAL V-TO-I
xa1 vhold sig_src sig_gate avdd 0 vbp vi_opamp
xvi_sig sig_gate sig_src sum avdd 0 vcasp vi_stage

* REFERENCE V-TO-I
xa2 vref ref_src ref_gate avdd 0 vbp vi_opamp
xvi_ref ref_gate ref_src mref avdd 0 vcasp vi_stage
xres sig_src ref_src 0 vi_resistors

* BIT DRIVES AT CODE 128
vd0 d0_drv 0 0
vd1 d1_drv 0 0
vd2 d2_drv 0 0
vd3 d3_drv 0 0
vd4 d4_drv 0 0
vd5 d5_drv 0 0
vd6 d6_drv 0 0
vd7 d7_drv 0 {vdd}
vdb0 db0_drv 0 {vdd}
vdb1 db1_drv 0 {vdd}
vdb2 db2_drv 0 {vdd}
vdb3 db3_drv 0 {vdd}
vdb4 db4_drv 0 {vdd}
vdb5 db5_drv 0 {vdd}
vdb6 db6_drv 0 {vdd}
vdb7 db7_drv 0 0
rd0 d0_drv d0 1k
rd1 d1_drv d1 1k
rd2 d2_drv d2 1k
rd3 d3_drv d3 1k
rd4 d4_drv d4 1k
rd5 d5_drv d5 1k
rd6 d6_drv d6 1k
rd7 d7_drv d7 1k
rdb0 db0_drv db0 1k
rdb1 db1_drv db1 1k
rdb2 db2_drv db2 1k
rdb3 db3_drv db3 1k
rdb4 db4_drv db4 1k
rdb5 db5_drv db5 1k
rdb6 db6_drv db6 1k
rdb7 db7_drv db7 1k

* CURRENT DAC
xarray mref ped b0 b1 b2 b3 b4 b5 b6 b7 0 dac_array
xsteer ped b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ sum avdd 0 vbp dac_steering

* SUMMING NODE AND COMPARATOR
xload sum ref_div avdd 0 sum_load
xdut sum ref_div clk dout avdd dvdd 0 vbn comparator
xbuf buf_out dout dvdd 0 sg13g2_buf_1

* ESTIMATED WIRE LOADS
* (the array's master gate line, ped and bit lines take theirs from its extraction)
cw_sum sum 0 80f
cw_ref_div ref_div 0 80f
cw_sig_src sig_src 0 20f
cw_ref_src ref_src 0 20f

* IDEAL DRIVE
* Opened for the real-network search, then set to 1 mOhm to force both inputs.
vforce_p force_p 0 {vdd/2}
vforce_n force_n 0 {vdd/2}
rforce_p force_p sum 1e12
rforce_n force_n ref_div 1e12

* Newton from zero never converges here and only delays gmin stepping, so it is skipped.
.option noopiter

* STARTING POINT
* Without the shunts and node sets, gmin and source stepping both fail at some inputs of some
* mismatch seeds (tt seeds 6 and 13, near 0.74 and 0.75 V). The 1 TOhm shunt on every node
* carries at most 3.6 pA, a millionth of the smallest branch current here. The node sets are
* the loops' own operating points at tt, rounded; the latch state is arbitrary, as the strobe
* sets it.
.option rshunt=1e12
.nodeset v(vbp)={vdd-1.2} v(vbn)=1.1 v(vcasp)={vdd-1.7}
.nodeset v(sig_src)=0.75 v(sig_gate)=1.45 v(xvi_sig.fd)={vdd-1.15}
.nodeset v(xa1.o1)=0.77 v(xa1.o2)=0.77 v(xa1.tail)={vdd-1.75}
.nodeset v(ref_src)=1.0 v(ref_gate)=1.75 v(xvi_ref.fd)={vdd-1.2}
.nodeset v(xa2.o1)=0.77 v(xa2.o2)=0.77 v(xa2.tail)={vdd-1.5}
.nodeset v(sum)={vdd/2} v(ref_div)={vdd/2} v(xdut.tail)=0.75 v(xdut.q)={vdd} v(xdut.qb)=0
.nodeset v(mref)=0.95 v(xsteer.vcasn)=1.55 v(xsteer.vx)=0.72 v(ped)=0.72
.nodeset v(b0)=0.72 v(b1)=0.72 v(b2)=0.72 v(b3)=0.72 v(b4)=0.72 v(b5)=0.72 v(b6)=0.72 v(b7)=0.72

.control
save v(sum) v(ref_div) v(dout) v(dvdd) v(avdd)
let decision = 0
let offset = 0
let supply = 0
let half_supply = 0
let force = 0
let value = 0
let low = 0
let high = 0
let low_tried = 0
let high_tried = 0
let real_trip = 0
let ideal_trip = 0
let missing = 0
let outside = 0
let steps = 10
let span = 5m
let lead = 250n
let slope = 1
let vin_last = 0
let o_last = 0
let inconsistent = 0
let mode = 0
let k = 0
let target = 0
let t_read = 0
let t_from = 0
let t_to = 0
let t_stop = 0
let t_end = 0
let rows = 0
let rows_now = 0
let t_last = 0

* SEARCH, REAL NETWORKS THEN IDEAL SOURCES
* Each search is one transient from one operating point, found from the node sets, with a strobe
* in every 500 ns clock cycle after a 250 ns lead. Trial k strobes at 120 ns into cycle k; the
* transient stops 5 ns after its decision is read, the next input is set, and the run resumes, so
* the input settles for 340 ns of precharge before the next trial's window. A trial's offset is
* the mean of sum - ref_div over the 100 ns before its strobe, and the search bisects that
* difference, not the input: the trip lies within span of zero (five sigma of the comparator's
* own offset, which is all that moves it), each trial aims at the middle of what is left, and
* the trip point is the middle of the nearest two trials that decided each way. Measured ends are
* kept, so an input that misses its aim costs resolution and never accuracy; a bracket end that
* no trial reached, or two that cross, fail the run.
* With the real networks, the input for an aim comes from the last trial's input and offset and
* the slope between the last two trials (about 1 V/V: the held input's current through R1 meets
* an equal load at sum), and the first trial's from the operating point's offset. With ideal
* sources, both inputs are forced about half the supply and the aim is set directly, centred on
* the real trip point. Ten halvings of 10 mV leave 10 uV. The offset bench composes the
* real-network trip alone, and sets searches to 1 and its own number of steps.
let searches = 2
while mode lt searches
  let low = -span
  let high = span
  if mode = 1
    let half_supply = supply/2
    let low = real_trip - span
    let high = real_trip + span
    alter vin dc = 0.7538
    alter rforce_p = 1m
    alter rforce_n = 1m
    alter vforce_n dc = $&half_supply
  end
  let low_tried = 0
  let high_tried = 0
  let rows = 0
  let t_end = lead + steps*500n

  let k = 0
  while k lt steps
    let target = (low + high)/2
    delete all
    if mode = 0
      if k = 0
        * the operating point's offset at the starting input
        stop when time > 1n
        tran 5n $&t_end
        let vin_last = 0.7538
        let o_last = v(sum)[0] - v(ref_div)[0]
        let rows = length(time)
        delete all
      end
      let value = vin_last + (target - o_last)/slope
      alter vin dc = $&value
    else
      let value = target
      let force = half_supply + value
      alter vforce_p dc = $&force
    end
    let t_read = lead + k*500n + 175n
    let t_from = lead + k*500n + 20n
    let t_to = lead + k*500n + 120n
    let t_stop = lead + k*500n + 180n
    stop when time > $&t_stop
    if mode = 1 and k = 0
      tran 5n $&t_end
    else
      resume
    end

    * A trial reads only a run that went on past its stop; a restarted or stalled run fails it.
    let rows_now = length(time)
    let t_last = time[rows_now - 1]
    if rows_now le rows or t_last lt t_stop
      let missing = 1
    end
    let rows = rows_now

    * Each measure starts from a value that fails the trial, so a failed one keeps no old figure.
    let decision = -1
    let offset = 1
    let supply = 0
    let level_dvdd = 0
    let level_dout = -1
    let level_avdd = 0
    let level_offset = 1
    meas tran level_dvdd find v(dvdd) at=$&t_read
    meas tran level_dout find v(dout) at=$&t_read
    meas tran level_avdd find v(avdd) at=$&t_read
    let difference = v(sum) - v(ref_div)
    meas tran level_offset avg difference from=$&t_from to=$&t_to
    let decision = level_dout gt level_dvdd/2
    let offset = level_offset
    let supply = level_avdd

    if level_dout lt 0 or decision lt 0 or offset ge 1 or supply le 0
      let missing = 1
    end
    if decision = 1
      if high_tried = 0 or offset lt high
        let high = offset
      end
      let high_tried = 1
    end
    if decision = 0
      if low_tried = 0 or offset gt low
        let low = offset
      end
      let low_tried = 1
    end
    if low_tried = 1 and high_tried = 1 and low ge high
      let inconsistent = 1
    end

    * The slope between this trial and the last, where the input moved enough to tell it, kept
    * within a factor of two of the design's 1 V/V.
    if mode = 0 and abs(value - vin_last) gt 20u
      let slope = (offset - o_last)/(value - vin_last)
      if slope lt 0.5
        let slope = 0.5
      end
      if slope gt 2
        let slope = 2
      end
    end
    let vin_last = value
    let o_last = offset
    let k = k + 1
  end
  delete all
  destroy all

  if low_tried = 0 or high_tried = 0
    let outside = 1
  end
  if mode = 0
    let real_trip = (low + high)/2
  else
    let ideal_trip = (low + high)/2
  end
  let mode = mode + 1
end

* FIGURES
if missing
  echo "Error: a trial gave no decision or no offset"
end
if outside
  echo "Error: a trip point lies outside its search range"
end
if inconsistent
  echo "Error: a trial decided against one that it had bracketed"
end
if missing = 0 and outside = 0 and inconsistent = 0
  let trip_real_mv = real_trip*1e3
  echo "trip_real_mv = $&trip_real_mv"
end
if missing = 0 and outside = 0 and inconsistent = 0 and searches = 2
  let trip_ideal_mv = ideal_trip*1e3
  let kickback_error_mv = trip_real_mv - trip_ideal_mv
  let cmp_offset_mv = trip_ideal_mv
  echo "trip_ideal_mv = $&trip_ideal_mv"
  echo "kickback_error_mv = $&kickback_error_mv"
  echo "cmp_offset_mv = $&cmp_offset_mv"
end
.endc
.end
