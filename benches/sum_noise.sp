summing-node noise referred to the converter's input, an estimate from .noise
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
va avdd 0 {vdd}
vd dvdd 0 {vddd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT AND REFERENCE
* The held input sits at 0.7538 V, the balance at code 128 with the designed -0.5 % gain. The
* source and reference resistors are the bench's, so noisy=0 keeps their noise out; the sampled
* kT/C noise of the hold capacitor is a term of the model's own.
vin vin_drv 0 0.7538 ac 1
rin vin_drv vhold 1k noisy=0
xchold vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
vref vref_drv 0 1.0
rref vref_drv vref 200 noisy=0

* SIGNAL V-TO-I
xa1 vhold sig_src sig_gate avdd 0 vbp vi_opamp
xvi_sig sig_gate sig_src sum avdd 0 vcasp vi_stage

* REFERENCE V-TO-I
xa2 vref ref_src ref_gate avdd 0 vbp vi_opamp
xvi_ref ref_gate ref_src mref avdd 0 vcasp vi_stage
xres sig_src ref_src 0 vi_resistors

* BIT DRIVES AT CODE 128
vlow low_drv 0 0
vhigh high_drv 0 {vdd}
rlow low_drv low 1k
rhigh high_drv high 1k

* CURRENT DAC
xarray mref ped b0 b1 b2 b3 b4 b5 b6 b7 0 dac_array
xsteer ped b0 b1 b2 b3 b4 b5 b6 b7 low low low low low low low high
+ high high high high high high high low sum avdd 0 vbp dac_steering

* SUMMING NODE AND COMPARATOR IN PRECHARGE
* ngspice has no periodic noise analysis, so the StrongARM is held in reset and the preamplifier's
* output noise, integrated over its own bandwidth and divided by its gain from the input, stands
* for the decision noise. The latch's own noise, divided by the preamplifier's gain, is left out.
xload sum ref_div avdd 0 sum_load
vclk clk_drv 0 0
rclk clk_drv clk 100 noisy=0
xdut sum ref_div clk dout avdd dvdd 0 vbn comparator
xbuf buf_out dout dvdd 0 sg13g2_buf_1

* ESTIMATED WIRE LOADS
cw_sum sum 0 80f
cw_ref_div ref_div 0 80f
cw_sig_src sig_src 0 20f
cw_ref_src ref_src 0 20f
cw_vhold vhold 0 10f

.option rshunt=1e12
.nodeset v(vbp)={vdd-1.2} v(vbn)=1.1 v(vcasp)={vdd-1.7}
.nodeset v(sig_src)=0.75 v(sig_gate)=1.45 v(xvi_sig.fd)={vdd-1.15}
.nodeset v(xa1.o1)=0.77 v(xa1.o2)=0.77 v(xa1.tail)={vdd-1.75}
.nodeset v(ref_src)=1.0 v(ref_gate)=1.75 v(xvi_ref.fd)={vdd-1.2}
.nodeset v(xa2.o1)=0.77 v(xa2.o2)=0.77 v(xa2.tail)={vdd-1.5}
.nodeset v(sum)={vdd/2} v(ref_div)={vdd/2} v(xdut.tail)=0.75
.nodeset v(mref)=0.95 v(xsteer.vcasn)=1.55 v(xsteer.vx)=0.72 v(ped)=0.72
.nodeset v(b0)=0.72 v(b1)=0.72 v(b2)=0.72 v(b3)=0.72 v(b4)=0.72 v(b5)=0.72 v(b6)=0.72 v(b7)=0.72

.control
* from 20 Hz, the inverse of the sine's 50 ms record
noise v(xdut.pa_p, xdut.pa_n) vin dec 20 20 20g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let noise_uv = 1e6 * noise2.onoise_total / gain
echo "sum_noise_uv = $&noise_uv"
echo "sum_noise_gain = $&gain"
.endc
.end
