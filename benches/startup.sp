startup: bias cell from a 0 V supply ramp, fast and slow

* SUPPLY RAMP
.param ramp=100n
vdd avdd 0 pwl(0 0 {ramp} {vdd})
xbias avdd 0 vbp vbn vcasp bias

* GATE LOADS OF THE CONSUMERS
* two op-amps and the steering on vbp, preamp tails on vbn, four cascodes on vcasp
xlp1 avdd vbp avdd avdd sg13_hv_pmos w=12u l=2u ng=2 m=1
xlp2 avdd vbp avdd avdd sg13_hv_pmos w=6u l=2u ng=1 m=1
xlp3 avdd vbp avdd avdd sg13_hv_pmos w=12u l=2u ng=2 m=1
xlp4 avdd vbp avdd avdd sg13_hv_pmos w=6u l=2u ng=1 m=1
xlp5 avdd vbp avdd avdd sg13_hv_pmos w=12u l=2u ng=2 m=1
xln1 0 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=2 m=1
xlc1 avdd vcasp avdd avdd sg13_hv_pmos w=40u l=1u ng=4 m=1
xlc2 avdd vcasp avdd avdd sg13_hv_pmos w=40u l=1u ng=4 m=1
xlc3 avdd vcasp avdd avdd sg13_hv_pmos w=40u l=1u ng=4 m=1
xlc4 avdd vcasp avdd avdd sg13_hv_pmos w=40u l=1u ng=4 m=1

* CORE CURRENT READ THROUGH A COPY
xcopy copy vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vcopy avdd copy 0

* START-UP BRANCH READ THROUGH A REPLICA
* The extraction renumbers devices, so MS2's current cannot be probed by name. A replica of MS2
* (w 0.5u, l 120u, a diode from avdd) is held at the drawn cell's su node by a buffer, so it
* carries the branch's current and loads nothing.
esu su_copy 0 xbias.su 0 1
xrep rep_drain su_copy avdd avdd sg13_hv_pmos w=0.5u l=120u ng=1 m=1
vrep rep_drain su_copy 0

.option method=gear reltol=1e-4
.save v(avdd) v(vbn) v(vbp) v(vcasp) i(vcopy) i(vrep)

.control
tran 5n 20u
meas tran core_fast find i(vcopy) at=20u
let bias_ua = 1e6 * core_fast
echo "bias_ua = $&bias_ua"
meas tran kick_fast find i(vrep) at=20u
let share = 100 * abs(kick_fast / core_fast)
echo "startup_share_pct = $&share"

unlet core_fast kick_fast bias_ua share
alterparam ramp=100u
reset
tran 50n 150u
meas tran core_slow find i(vcopy) at=150u
let bias_ua = 1e6 * core_slow
echo "bias_ua = $&bias_ua"
meas tran kick_slow find i(vrep) at=150u
let share = 100 * abs(kick_slow / core_slow)
echo "startup_share_pct = $&share"
.endc
.end
