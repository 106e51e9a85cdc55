pegsar steering leaf: the MSB's total current while it is steered between sum and avdd
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
* The block's avdd has a source of its own, so that its current is the dump side alone.
vavdd avdd 0 {vdd}
vsteer avdd_steer 0 {vdd}
vdvdd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* REFERENCE V-TO-I INTO THE MASTER
* R1 is grounded at its signal end because no signal V-to-I is placed here.
vref_src vref_s 0 1.0
rref vref_s vref 200
xa2 vref ref_src ref_gate avdd 0 vbp vi_opamp
xvi_ref ref_gate ref_src mref avdd 0 vcasp vi_stage
xres 0 ref_src 0 vi_resistors

* ARRAY
xarray mref ped b0 b1 b2 b3 b4 b5 b6 b7 0 dac_array

* SUM HELD AT AVDD/2, AMMETER
* avdd/2 is ref_div's level, where sum stands whenever the comparator decides. Held there, the
* ammeter reads the pair's own steering error; with sum free, the pin's capacitance charging over
* the 0.5 V that the MSB moves sum (about 50 fC) would hide it, and the settle bench judges that
* swing on the whole converter.
vsum sum 0 {vdd/2}

* MSB THROUGH A KIT BUFFER AND ITS LEVEL SHIFTER
vsrc src 0 pulse(0 {vddd} 1u 1n 1n 999n 2u)
rsrc src a 1k
xbuf in_b a dvdd 0 sg13g2_buf_1
xshift in_b d7 db7 dvdd avdd 0 level_shifter

* OTHER BITS STEERED AWAY
vlow low 0 0
rlow low dlow 1k
rhigh avdd dhigh 1k

xsteer ped b0 b1 b2 b3 b4 b5 b6 b7 dlow dlow dlow dlow dlow dlow dlow d7
+ dhigh dhigh dhigh dhigh dhigh dhigh dhigh db7 sum avdd_steer 0 vbp dac_steering

* estimated route loads on the shifter's outputs
cw_d7 d7 0 10f
cw_db7 db7 0 10f

.save v(in_b) v(dvdd) v(sum) i(vsum) i(vsteer)

.control
tran 1n 2.2u

* TOTAL CURRENT
* Everything that the block draws from sum and from its avdd. Only the MSB changes, and its
* current goes to one side or the other, so the total stays put unless the pair sinks more or
* less than the bit while it changes, or its gates couple into sum.
let total = -i(vsum) - i(vsteer)
let sunk = -i(vsum)
* -1 marks a measurement that failed; such a run prints no figure.
let t_on = -1
let t_off = -1
let sum_off = -1
let sum_on = -1
meas tran vd find v(dvdd) at=10n
let half = vd / 2
meas tran t_on when v(in_b)=half rise=1
meas tran t_off when v(in_b)=half fall=1
meas tran sum_off find sunk at=0.99u
meas tran sum_on find sunk at=1.99u
if t_on lt 0 or t_off lt 0 or sum_off lt 0 or sum_on le sum_off
  echo "Error: no MSB edge or no steered current"
  quit
end
let bit = sum_on - sum_off
let bit_ua = 1e6 * bit
echo "msb_current_ua = $&bit_ua"

* CHARGE
* The charge that the change adds to the total or takes from it, over 100 ns from 2 ns before
* the buffer's input crosses, against the total just before; and the same as the mean
* excursion of the bit's current over the first 20 ns, in percent.
let start_on = t_on - 2n
let early_on = t_on + 18n
let stop_on = t_on + 98n
meas tran settled_on find total at=start_on
meas tran integral_on integ total from=start_on to=stop_on
meas tran early_integral_on integ total from=start_on to=early_on
let charge_on = abs(integral_on - settled_on * 100n) * 1e15
let excursion_on = 100 * abs(early_integral_on - settled_on * 20n) / (bit * 20n)
echo "steer_charge_fc = $&charge_on"
echo "steer_excursion_pct = $&excursion_on"
let start_off = t_off - 2n
let early_off = t_off + 18n
let stop_off = t_off + 98n
meas tran settled_off find total at=start_off
meas tran integral_off integ total from=start_off to=stop_off
meas tran early_integral_off integ total from=start_off to=early_off
let charge_off = abs(integral_off - settled_off * 100n) * 1e15
let excursion_off = 100 * abs(early_integral_off - settled_off * 20n) / (bit * 20n)
echo "steer_charge_fc = $&charge_off"
echo "steer_excursion_pct = $&excursion_off"
.endc
.end
