node_caps: capacitance on sum and on its twin ref_div in the analog top, code 128, comparator in precharge
.include netlist/pegsar_analog.spice

* SUPPLIES, REFERENCE AND INPUT
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vref_src vref_s 0 1.0
rref vref_s vref 200
vin_src vin_s 0 0.75
rin vin_s vin 1k

* CONTROLLER PINS HELD through 100 Ohm: tracking, code 128, clock high so that the comparator
* precharges
vclk clk_s 0 {vddd}
rclk clk_s clk 100
vsample sample_s 0 {vddd}
rsample sample_s sample 100
vdac7 dac7_s 0 {vddd}
rdac7 dac7_s dac7 100
vdac6 dac6_s 0 0
rdac6 dac6_s dac6 100
vdac5 dac5_s 0 0
rdac5 dac5_s dac5 100
vdac4 dac4_s 0 0
rdac4 dac4_s dac4 100
vdac3 dac3_s 0 0
rdac3 dac3_s dac3 100
vdac2 dac2_s 0 0
rdac2 dac2_s dac2 100
vdac1 dac1_s 0 0
rdac1 dac1_s dac1 100
vdac0 dac0_s 0 0
rdac0 dac0_s dac0 100

xadc vin vref clk sample dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp avdd dvdd 0 pegsar_analog

* One test current at a time. At 1 MHz the nodes' 20 kOhm loads are still far above their
* reactance, so the imaginary part of the admittance is the capacitance.
isum 0 xadc.sum dc 0 ac 1
iref 0 xadc.ref_div dc 0 ac 0

.option method=gear reltol=1e-4
.control
op
ac lin 1 1meg 1meg
let sum_y = 1 / v(xadc.sum)
let sum_ff = 1e15 * imag(sum_y) / (2 * pi * 1e6)
let sum_kohm = 1e-3 / real(sum_y)
echo "sum_ff = $&sum_ff"
echo "sum_kohm = $&sum_kohm"
destroy all
alter isum acmag = 0
alter iref acmag = 1
ac lin 1 1meg 1meg
let ref_y = 1 / v(xadc.ref_div)
let ref_ff = 1e15 * imag(ref_y) / (2 * pi * 1e6)
let ref_kohm = 1e-3 / real(ref_y)
echo "ref_div_ff = $&ref_ff"
echo "ref_div_kohm = $&ref_kohm"
.endc
.end
