comparator trip point from the summing-node networks
.option method=gear reltol=1e-4

* SUPPLIES
va avdd 0 {vdd}
vd dvdd 0 {vddd}

* BIAS STAND-IN
ibias avdd vbn 12u
xbias vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* CLOCK
vclk clk_drv 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_drv clk 500

* SUMMING NODE AND REFERENCE
* isum stands in for isig - idac, and the cap for the mirror output and DAC.
xload sum ref_div avdd 0 sum_load
isum 0 sum dc 0
xcsum sum 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

* IDEAL DRIVE
* Opened for the real-network search, then set to 1 mOhm to force both inputs.
vforce_p force_p 0 {vdd/2}
vforce_n force_n 0 {vdd/2}
rforce_p force_p sum 1e12
rforce_n force_n ref_div 1e12

xdut sum ref_div clk dout avdd dvdd 0 vbn comparator
xbuf buf_out dout dvdd 0 sg13g2_buf_1

.control
save v(sum) v(ref_div) v(dout) v(dvdd) v(avdd)
let steps = 12
let decision = 0
let offset = 0
let force = 0
let value = 0
let low = 0
let high = 0
let offset_low = 0
let offset_high = 0
let real_trip = 0
let ideal_trip = 0
let mode = 0
let half_supply = 0
let k = 0

* SEARCH, REAL NETWORKS THEN IDEAL SOURCES
* Each run strobes three times and takes the last decision and the offset just before it.
while mode lt 2
  if mode = 0
    let low = -1u
    let high = 1u
  else
    alter rforce_p = 1m
    alter rforce_n = 1m
    alter isum dc = 0
    let low = -20m
    let high = 20m
  end

  let k = -2
  while k lt steps
    if k = -2
      let value = low
    end
    if k = -1
      let value = high
    end
    if k ge 0
      let value = (low + high)/2
    end
    if mode = 0
      alter isum dc = $&value
    else
      let force = half_supply + value
      alter vforce_n dc = $&half_supply
      alter vforce_p dc = $&force
    end
    tran 0.5n 1.45u
    meas tran level_dvdd find v(dvdd) at=1.44u
    meas tran level_dout find v(dout) at=1.44u
    meas tran level_avdd find v(avdd) at=1.44u
    let difference = v(sum) - v(ref_div)
    meas tran level_offset avg difference from=1.15u to=1.25u
    let decision = level_dout gt level_dvdd/2
    let offset = level_offset
    let half_supply = level_avdd/2
    destroy all

    if k = -2
      if decision
        echo "Error: the low end of the search range gives a decision of 1"
      end
      let offset_low = offset
    end
    if k = -1
      if decision = 0
        echo "Error: the high end of the search range gives a decision of 0"
      end
      let offset_high = offset
    end
    if k ge 0
      if decision
        let high = value
        let offset_high = offset
      else
        let low = value
        let offset_low = offset
      end
    end
    let k = k + 1
  end

  if mode = 0
    let real_trip = (offset_low + offset_high)/2
  else
    let ideal_trip = (offset_low + offset_high)/2
  end
  let mode = mode + 1
end

let trip_real_mv = real_trip*1e3
let trip_ideal_mv = ideal_trip*1e3
let kickback_error_mv = trip_real_mv - trip_ideal_mv
let cmp_offset_mv = trip_ideal_mv
echo "trip_real_mv = $&trip_real_mv"
echo "trip_ideal_mv = $&trip_ideal_mv"
echo "kickback_error_mv = $&kickback_error_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc
.end
