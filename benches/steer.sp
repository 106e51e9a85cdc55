pegsar MSB step through its level shifter and the steering pair into the summing node

* SUPPLIES AND BIAS STAND-IN
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
ibias vbp 0 12u
xpbias vbp vbp avdd avdd sg13_hv_pmos w=6u l=2u ng=1 m=1

* REFERENCE CURRENT INTO THE MASTER
iref avdd mref 50u

* SUMMING NODE: 40 KOHM TO EACH RAIL AND 0.3 PF
xra avdd sum 0 rppd w=1e-6 l=155.5e-6 m=1 b=0
xrb sum 0 0 rppd w=1e-6 l=155.5e-6 m=1 b=0
xcsum sum 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

* The signal mirror at a 0.75 V input, so the MSB trial sits at balance as in the
* converter. Without it sum falls to 0.69 V at ss_cold and the DAC leaves saturation.
isig avdd sum 37.5u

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
+ dhigh dhigh dhigh dhigh dhigh dhigh dhigh db7 sum mref avdd 0 vbp dac_steering

.option method=gear reltol=1e-4

* Start Newton near the bias point: from 0 V the units sit deep in weak inversion
* at -40 C and the operating point falls back on gmin stepping, which takes minutes.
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
