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

* input at the MSB trial's balance, tracking
vin_src vin_s 0 {0.25+128.5*lsb}
rin vin_s vin 1k
vsample sample_s 0 pwl(0 0 1u {vddd})
rsample sample_s sample 100

* clock with its rising edges on the MSB steps
vclk clk_s 0 pulse({vddd*(1-clocked)} {vddd} 0 1n 1n 249n 500n)
rclk clk_s clk 100

* MSB trial, switched off and back on with real edges once the master gate line has charged
vmsb dac7_s 0 pwl(0 0 1u {vddd} 6u {vddd} 6.001u 0 9u 0 9.001u {vddd})
rmsb dac7_s dac7 100
vlow dac_low 0 0
xadc vin vref clk sample dac7 dac_low dac_low dac_low dac_low dac_low dac_low dac_low cmp avdd dvdd 0 pegsar_analog

.save v(xadc.sum) v(xadc.ref_div) v(dac7) v(xadc.clk_hv)
.control
tran 1n 12u uic
meas tran sum_on find v(xadc.sum) at=5.999u
meas tran sum_off find v(xadc.sum) at=8.999u
meas tran sum_off_250 find v(xadc.sum) at=6.249u
meas tran sum_on_250 find v(xadc.sum) at=9.249u
meas tran sum_on_end find v(xadc.sum) at=12u
let node_lsb = abs(sum_off - sum_on) / 128
let falling = abs(sum_off_250 - sum_off) / node_lsb
let rising = abs(sum_on_250 - sum_on_end) / node_lsb
let node_lsb_mv = 1e3 * node_lsb
echo "node_lsb_mv = $&node_lsb_mv"
echo "msb_error_lsb = $&falling"
echo "msb_error_lsb = $&rising"

* the same steps with the comparator strobing: sum just before each strobe; vectors of the
* first run go with its plot, so its values are carried over as variables
set held_off = $&sum_off_250
set held_on = $&sum_on_250
set node_lsb = $&node_lsb
alterparam clocked=1
reset
tran 1n 12u uic
meas tran strobe_off find v(xadc.sum) at=6.249u
meas tran strobe_on find v(xadc.sum) at=9.249u
* the shifted clock at the comparator is low in the evaluation half-cycle only if it strobes
meas tran clock_eval_v find v(xadc.clk_hv) at=6.4u
let clocked_off = abs(strobe_off - $held_off) / $node_lsb
let clocked_on = abs(strobe_on - $held_on) / $node_lsb
echo "clock_eval_v = $&clock_eval_v"
echo "clocked_difference_lsb = $&clocked_off"
echo "clocked_difference_lsb = $&clocked_on"
.endc
.end
