pegsar settle: summing node after the MSB switches, comparator held in precharge and clocked
.include netlist/pegsar_analog.spice

.param lsb={1/256}
* 0 holds the comparator in precharge (clock high); 1 clocks it at 2 MHz, strobing 250 ns after each step
.param clocked=0

* supplies ramped from 0 V, so that no operating point is needed
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {vddd})
vref_src vref_s 0 pwl(0 0 1u 1.0)
rref vref_s vref 200

* input tracking at the MSB trial's balance, then from 15 us at code 0's designed centre,
* 64.5 R1/R2 / 256 V with R1/R2 = 38.42/38.23 from the drawn bodies
.param vin_bottom=0.2532053
vin_src vin_s 0 pwl(0 {0.25+128.5*lsb} 15u {0.25+128.5*lsb} 15.01u {vin_bottom})
rin vin_s vin 1k
vsample sample_s 0 pwl(0 0 1u {vddd})
rsample sample_s sample 100

* clock with its rising edges on the MSB steps
vclk clk_s 0 pulse({vddd*(1-clocked)} {vddd} 0 1n 1n 249n 500n)
rclk clk_s clk 100

* MSB trial, switched off and back on with real edges once the master gate line has charged,
* and again at the bottom of the range, where it is rejected from sum's lowest level. The first
* step is at 9 us: on the extracted array at ss_cold the gate line charges with a time constant
* of about 0.55 us and is still 1 mV low at 6 us, which read as MSB settling error.
vmsb dac7_s 0 pwl(0 0 1u {vddd} 9u {vddd} 9.001u 0 12u 0 12.001u {vddd}
+ 18u {vddd} 18.001u 0 21u 0 21.001u {vddd})
rmsb dac7_s dac7 100
vlow dac_low 0 0
xadc vin vref clk sample dac7 dac_low dac_low dac_low dac_low dac_low dac_low dac_low cmp avdd dvdd 0 pegsar_analog

.save v(xadc.sum) v(xadc.ref_div) v(dac7) v(xadc.clk_hv)
.save @n.xadc.xsteer.xmc7.nsg13_hv_nmos[vds] @n.xadc.xsteer.xmc7.nsg13_hv_nmos[vdss]
.save @n.xadc.xsteer.xmcp.nsg13_hv_nmos[vds] @n.xadc.xsteer.xmcp.nsg13_hv_nmos[vdss]
.control
tran 5n 24u uic
meas tran sum_on find v(xadc.sum) at=8.999u
meas tran sum_off find v(xadc.sum) at=11.999u
meas tran sum_off_250 find v(xadc.sum) at=9.249u
meas tran sum_on_250 find v(xadc.sum) at=12.249u
meas tran sum_on_end find v(xadc.sum) at=15u
let node_lsb = abs(sum_off - sum_on) / 128
let falling = abs(sum_off_250 - sum_off) / node_lsb
let rising = abs(sum_on_250 - sum_on_end) / node_lsb
let node_lsb_mv = 1e3 * node_lsb
echo "node_lsb_mv = $&node_lsb_mv"
echo "msb_error_lsb = $&falling"
echo "msb_error_lsb = $&rising"

* the same error 125 ns after the step, where the strobe falls at 4 MHz
meas tran sum_off_125 find v(xadc.sum) at=9.125u
meas tran sum_on_125 find v(xadc.sum) at=12.125u
let falling_125 = abs(sum_off_125 - sum_off) / node_lsb
let rising_125 = abs(sum_on_125 - sum_on_end) / node_lsb
echo "msb_error_125_lsb = $&falling_125"
echo "msb_error_125_lsb = $&rising_125"

* EXCURSION
* How far sum leaves the span between its level before the step and its settled level, in
* either direction, within 250 ns of the step: an update kick shows here and not at 250 ns.
meas tran off_top max v(xadc.sum) from=9u to=9.25u
meas tran off_bottom min v(xadc.sum) from=9u to=9.25u
meas tran on_top max v(xadc.sum) from=12u to=12.25u
meas tran on_bottom min v(xadc.sum) from=12u to=12.25u
let off_excursion = (off_top - sum_off) / node_lsb
let below = (sum_on - off_bottom) / node_lsb
if below > off_excursion
  let off_excursion = below
end
let on_excursion = (on_top - sum_off) / node_lsb
let below = (sum_on_end - on_bottom) / node_lsb
if below > on_excursion
  let on_excursion = below
end
echo "msb_excursion_lsb = $&off_excursion"
echo "msb_excursion_lsb = $&on_excursion"
* lowest sum once the master line has charged, and the MSB and pedestal cascodes' Vds - Vdsat
* with the MSB trial on, just before it switches
meas tran lowest_sum_v min v(xadc.sum) from=8u to=15u
let msb_cascode = @n.xadc.xsteer.xmc7.nsg13_hv_nmos[vds] - @n.xadc.xsteer.xmc7.nsg13_hv_nmos[vdss]
let ped_cascode = @n.xadc.xsteer.xmcp.nsg13_hv_nmos[vds] - @n.xadc.xsteer.xmcp.nsg13_hv_nmos[vdss]
meas tran msb_cascode_margin_v find msb_cascode at=8.999u
meas tran ped_cascode_margin_v find ped_cascode at=8.999u

* BOTTOM OF THE RANGE
* The MSB trial pulls sum to its lowest, next to the DAC's compliance, and is rejected from
* there. New names throughout, so that no measure can read a value left by the first case.
meas tran bottom_on find v(xadc.sum) at=17.999u
meas tran bottom_off find v(xadc.sum) at=20.999u
meas tran bottom_off_250 find v(xadc.sum) at=18.249u
meas tran bottom_on_250 find v(xadc.sum) at=21.249u
meas tran bottom_on_end find v(xadc.sum) at=24u
let bottom_lsb = abs(bottom_off - bottom_on) / 128
let bottom_falling = abs(bottom_off_250 - bottom_off) / bottom_lsb
let bottom_rising = abs(bottom_on_250 - bottom_on_end) / bottom_lsb
let bottom_lsb_mv = 1e3 * bottom_lsb
echo "bottom_node_lsb_mv = $&bottom_lsb_mv"
echo "msb_error_lsb = $&bottom_falling"
echo "msb_error_lsb = $&bottom_rising"
meas tran bottom_off_125 find v(xadc.sum) at=18.125u
meas tran bottom_on_125 find v(xadc.sum) at=21.125u
let bottom_falling_125 = abs(bottom_off_125 - bottom_off) / bottom_lsb
let bottom_rising_125 = abs(bottom_on_125 - bottom_on_end) / bottom_lsb
echo "msb_error_125_lsb = $&bottom_falling_125"
echo "msb_error_125_lsb = $&bottom_rising_125"
meas tran bottom_off_top max v(xadc.sum) from=18u to=18.25u
meas tran bottom_off_bottom min v(xadc.sum) from=18u to=18.25u
meas tran bottom_on_top max v(xadc.sum) from=21u to=21.25u
meas tran bottom_on_bottom min v(xadc.sum) from=21u to=21.25u
let bottom_off_excursion = (bottom_off_top - bottom_off) / bottom_lsb
let below = (bottom_on - bottom_off_bottom) / bottom_lsb
if below > bottom_off_excursion
  let bottom_off_excursion = below
end
let bottom_on_excursion = (bottom_on_top - bottom_off) / bottom_lsb
let below = (bottom_on_end - bottom_on_bottom) / bottom_lsb
if below > bottom_on_excursion
  let bottom_on_excursion = below
end
echo "msb_excursion_lsb = $&bottom_off_excursion"
echo "msb_excursion_lsb = $&bottom_on_excursion"
meas tran bottom_lowest_sum_v min v(xadc.sum) from=15u to=24u
meas tran bottom_msb_cascode_margin_v find msb_cascode at=17.999u
meas tran bottom_ped_cascode_margin_v find ped_cascode at=17.999u

* the same steps with the comparator strobing: sum just before each strobe; vectors of the
* first run go with its plot, so its values are carried over as variables
meas tran ref_off_250 find v(xadc.ref_div) at=9.249u
meas tran ref_on_250 find v(xadc.ref_div) at=12.249u
set held_off = $&sum_off_250
set held_on = $&sum_on_250
set held_ref_off = $&ref_off_250
set held_ref_on = $&ref_on_250
set node_lsb = $&node_lsb
alterparam clocked=1
reset
tran 5n 15u uic
meas tran strobe_off find v(xadc.sum) at=9.249u
meas tran strobe_on find v(xadc.sum) at=12.249u
* the shifted clock at the comparator is low in the evaluation half-cycle only if it strobes
meas tran clock_eval_v find v(xadc.clk_hv) at=9.4u
let clocked_off = abs(strobe_off - $held_off) / $node_lsb
let clocked_on = abs(strobe_on - $held_on) / $node_lsb
echo "clock_eval_v = $&clock_eval_v"
echo "clocked_difference_lsb = $&clocked_off"
echo "clocked_difference_lsb = $&clocked_on"

* comparator input, sum - ref_div, at the strobe against the held run: the DC part of the
* inputs' kick charge at 2 MHz would show here, on ref_div as well as on sum
meas tran strobe_ref_off find v(xadc.ref_div) at=9.249u
meas tran strobe_ref_on find v(xadc.ref_div) at=12.249u
let input_shift_off = 1e3 * ((strobe_off - strobe_ref_off) - ($held_off - $held_ref_off))
let input_shift_on = 1e3 * ((strobe_on - strobe_ref_on) - ($held_on - $held_ref_on))
echo "clocked_input_shift_mv = $&input_shift_off"
echo "clocked_input_shift_mv = $&input_shift_on"

.endc
.end
