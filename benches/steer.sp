pegsar MSB step through its level shifter and the steering pair into the summing node

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT AND REFERENCE
* The input is held at 0.75 V so that the MSB trial sits at balance as in the converter.
* Without the signal current sum falls to 0.69 V at ss_cold and the DAC leaves saturation.
vin_src vin_s 0 0.75
rin vin_s vhold 1k
xhold vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
vref_src vref_s 0 1.0
rref vref_s vref 200

* SIGNAL V-TO-I
xa1 vhold sig_src sig_gate avdd 0 vbp vi_opamp
xvi_sig sig_gate sig_src sum avdd 0 vcasp vi_stage

* REFERENCE V-TO-I
xa2 vref ref_src ref_gate avdd 0 vbp vi_opamp
xvi_ref ref_gate ref_src mref avdd 0 vcasp vi_stage
xres sig_src ref_src 0 vi_resistors

* SUMMING NODE AND COMPARATOR
* clk_hvb is held low, which keeps the comparator in precharge.
xload sum ref_div avdd 0 sum_load
vclk clk_s 0 0
rclk clk_s clk_hvb 100
xcmp sum ref_div clk_hvb cmp_raw avdd dvdd 0 vbn comparator
xbuf_cmp cmp cmp_raw dvdd 0 sg13g2_buf_1

* MSB THROUGH ITS LEVEL SHIFTER
vsrc src 0 pulse(0 {vddd} 200n 1n 1n 999n 2u)
rsrc src a 1k
xbuf in a dvdd 0 sg13g2_buf_1
xshift in d7 db7 dvdd avdd 0 level_shifter

* OTHER BITS STEERED AWAY
vlow low 0 0
rlow low dlow 1k
rhigh avdd dhigh 1k

* DAC
xarray mref ped b0 b1 b2 b3 b4 b5 b6 b7 0 dac_array
xsteer ped b0 b1 b2 b3 b4 b5 b6 b7 dlow dlow dlow dlow dlow dlow dlow d7
+ dhigh dhigh dhigh dhigh dhigh dhigh dhigh db7 sum avdd 0 vbp dac_steering

* ESTIMATED WIRE LOADS, AS IN THE ANALOG TOP
* (the array's master gate line, ped and bit lines take theirs from its extraction)
cw_sum sum 0 80f
cw_ref_div ref_div 0 80f
cw_clk_hvb clk_hvb 0 40f
cw_vhold vhold 0 10f
cw_sig_src sig_src 0 20f
cw_ref_src ref_src 0 20f

.option method=gear reltol=1e-4

* Start Newton near the bias point: from 0 V the units sit deep in weak inversion
* at -40 C and the operating point falls back on gmin stepping, which takes minutes.
* The V-to-I loops and the comparator need their own, or every op falls back on gmin
* stepping even at tt. qb and cmp_raw pick the state of the comparator's NOR latch,
* which the op otherwise leaves metastable at mid-rail.
.nodeset v(vbp)={vdd-1.2} v(vbn)=1.1 v(vcasp)={vdd-1.7}
.nodeset v(sig_src)=0.75 v(sig_gate)=1.45 v(xvi_sig.fd)={vdd-1.15}
.nodeset v(xa1.o1)=0.77 v(xa1.o2)=0.77 v(xa1.tail)={vdd-1.75}
.nodeset v(ref_src)=1.0 v(ref_gate)=1.75 v(xvi_ref.fd)={vdd-1.2}
.nodeset v(xa2.o1)=0.77 v(xa2.o2)=0.77 v(xa2.tail)={vdd-1.5}
.nodeset v(sum)={vdd/2+0.5} v(xcmp.tail)=1.1 v(xcmp.qb)={vdd} v(cmp_raw)=0
.nodeset v(mref)=0.95 v(xsteer.vcasn)=1.55 v(xsteer.vx)=0.72 v(ped)=0.72
.nodeset v(b0)=0.72 v(b1)=0.72 v(b2)=0.72 v(b3)=0.72 v(b4)=0.72 v(b5)=0.72 v(b6)=0.72 v(b7)=0.72
.save v(sum) v(in) v(dvdd)

.control
tran 1n 2.2u

* EDGES AND FINAL VALUES
meas tran vd find v(dvdd) at=1n
let half = vd / 2
meas tran t_on when v(in)=half rise=1
meas tran t_off when v(in)=half fall=1
let t_on_check = t_on + 250n
let t_off_check = t_off + 250n
meas tran on_250 find v(sum) at=t_on_check
meas tran off_250 find v(sum) at=t_off_check
meas tran on_final find v(sum) at=1.19u
meas tran off_final find v(sum) at=2.19u
let lsb = 1.0 / 256
let error_on = abs(on_250 - on_final) / lsb
let error_off = abs(off_250 - off_final) / lsb
let worst = error_on
if error_off > worst
  let worst = error_off
end
echo "steer_settle_lsb = $&worst"
.endc
.end
