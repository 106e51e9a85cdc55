comparator decision time at half an LSB
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
va avdd 0 {vdd}
vd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* CLOCK THROUGH THE BUFFER AND LEVEL SHIFTER
* The comparator takes the shifter's complement output, so the dvdd clock is low to strobe.
vclk clk_drv 0 pulse({vddd} 0 250n 1n 1n 249n 500n)
rclk clk_drv clk_a 100
xbuf_clk clk_buf clk_a dvdd 0 sg13g2_buf_1
xshift clk_buf clk_hv clk dvdd avdd 0 level_shifter
cw_clk clk 0 40f

* INPUTS
* -2 mV, +2 mV, -2 mV on the three strobes, so dout must rise and then fall.
vp src_p 0 pwl(0 {vdd/2-1m} 550n {vdd/2-1m} 551n {vdd/2+1m} 1050n {vdd/2+1m} 1051n {vdd/2-1m})
vn src_n 0 pwl(0 {vdd/2+1m} 550n {vdd/2+1m} 551n {vdd/2-1m} 1050n {vdd/2-1m} 1051n {vdd/2+1m})
rp src_p inp 20k
rn src_n inn 20k
xcp inp 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcn inn 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

xdut inp inn clk dout avdd dvdd 0 vbn comparator
xbuf buf_out dout dvdd 0 sg13g2_buf_1

* At slow, -40 C and avdd 3.6 V gmin and source stepping both fail from zero at the bias (vbn).
* As in cmp_trip, Newton starts from the bias loop's own levels and every node has a 1 TOhm
* shunt, which carries at most 3.6 pA.
.option rshunt=1e12
.nodeset v(vbp)={vdd-1.2} v(vbn)=1.1 v(vcasp)={vdd-1.7} v(xdut.tail)=0.75

.control
save v(clk) v(dout) v(avdd) v(dvdd) v(inp) v(inn)
tran 0.1n 1.5u

meas tran level_avdd find v(avdd) at=1u
meas tran level_dvdd find v(dvdd) at=1u
let clk_half = level_avdd/2
let dout_half = level_dvdd/2

* DECISIONS
meas tran first find v(dout) at=490n
meas tran second find v(dout) at=990n
meas tran third find v(dout) at=1490n
meas tran input_second find v(inp) at=740n
meas tran input_second_n find v(inn) at=740n
let applied_mv = (input_second - input_second_n)*1e3
echo "applied input $&applied_mv mV on the rising decision"
let resolve_right = (first lt dout_half) and (second gt dout_half) and (third lt dout_half)
echo "resolve_right = $&resolve_right"

* DECISION TIMES
* A wrong decision has no edge to time, so no time is printed and the time row fails too.
if resolve_right
  meas tran rise_time trig v(clk) val=$&clk_half rise=1 td=700n targ v(dout) val=$&dout_half rise=1 td=700n
  meas tran fall_time trig v(clk) val=$&clk_half rise=1 td=1200n targ v(dout) val=$&dout_half fall=1 td=1200n
  let resolve_ns = rise_time*1e9
  if fall_time gt rise_time
    let resolve_ns = fall_time*1e9
  end
  echo "resolve_ns = $&resolve_ns"
else
  echo "no decision time: the decisions were wrong"
end
.endc
.end
