vi_sweep: signal V-to-I transfer, A1 with vi_stage and R1 into the summing node

* BIAS AND SUPPLY
vdd avdd 0 {vdd}
xbias avdd 0 vbp vbn vcasp bias

* HELD INPUT
.param vin=0.75
vin in 0 {vin}
xrs in vhold 0 rppd w=2e-6 l=7.45e-6 m=1 b=0
xch vhold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* SIGNAL V-TO-I
xa1 vhold src gate avdd 0 vbp vbn vi_opamp
xstage gate src iout avdd 0 vcasp vi_stage
xres src ref 0 vi_resistors

* SUMMING NODE
* The DAC is stood in for by a sink at balance (vhold/20k) so that sum stays near avdd/2.
vsense iout sum 0
xra avdd sum 0 rppd w=1e-6 l=154.5e-6 m=1 b=0
xrb sum 0 0 rppd w=1e-6 l=154.5e-6 m=1 b=0
xcs sum 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
bdac sum 0 i=v(vhold)/20e3

.option method=gear reltol=1e-4
.save v(vhold) v(src) v(gate) v(sum) v(xstage.fd) i(vsense) @n.xstage.xmf.nsg13_hv_nmos[vdss]

.control
dc vin 0.2 1.3 0.01
let margin = v(xstage.fd) - v(src) - @n.xstage.xmf.nsg13_hv_nmos[vdss]
meas dc follower_margin_1v3_v find margin at=1.3
meas dc gate_at_1v3_v find v(gate) at=1.3

* converter range, least-squares line
dc vin 0.25 1.25 0.01
let margin = v(xstage.fd) - v(src) - @n.xstage.xmf.nsg13_hv_nmos[vdss]
let x = v(vhold)
let y = i(vsense)
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let residual = abs(y - ym - slope * (x - xm))
let worst = vecmax(residual) / 195.3e-9
let least = vecmin(margin)
echo "follower_margin_v = $&least"
echo "vi_error_lsb = $&worst"
.endc
.end
