pegsar current DAC, bit currents for DNL

* SUPPLY AND BIAS
vavdd avdd 0 {vdd}
xbias avdd 0 vbp vbn vcasp bias

* REFERENCE V-TO-I INTO THE MASTER
* R1 is grounded at its signal end because no signal V-to-I is placed here.
vref_src vref_s 0 1.0
rref vref_s vref 200
xa2 vref ref_src ref_gate avdd 0 vbp vi_opamp
xvi_ref ref_gate ref_src ref_out avdd 0 vcasp vi_stage
* R2's current, for the reference mirror and R2 in the gain parts
vr2 ref_src r2_top 0
xres 0 r2_top 0 vi_resistors

* MASTER CURRENT SENSE
vmaster ref_out mref 0

* SUM HELD AT AVDD/2, BIT AMMETER
* avdd/2 is ref_div's level, where sum stands whenever the comparator decides.
vsum sum 0 {vdd/2}

* BIT DRIVES AT AVDD LEVEL, EVERY BIT STEERED TO SUM
vd0 d0s 0 {vdd}
vd1 d1s 0 {vdd}
vd2 d2s 0 {vdd}
vd3 d3s 0 {vdd}
vd4 d4s 0 {vdd}
vd5 d5s 0 {vdd}
vd6 d6s 0 {vdd}
vd7 d7s 0 {vdd}
vdb0 db0s 0 0
vdb1 db1s 0 0
vdb2 db2s 0 0
vdb3 db3s 0 0
vdb4 db4s 0 0
vdb5 db5s 0 0
vdb6 db6s 0 0
vdb7 db7s 0 0
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rd6 d6s d6 1k
rd7 d7s d7 1k
rdb0 db0s db0 1k
rdb1 db1s db1 1k
rdb2 db2s db2 1k
rdb3 db3s db3 1k
rdb4 db4s db4 1k
rdb5 db5s db5 1k
rdb6 db6s db6 1k
rdb7 db7s db7 1k

* DAC, WITH AN AMMETER IN EVERY OUTPUT OF THE ARRAY
* Each bit's current is read where it leaves the array, all in one operating point. Every
* bit's units draw the same current whichever way the bit is steered, because its cascode
* holds the drains, so this is the current that the bit adds to sum.
xarray mref ped_a a0 a1 a2 a3 a4 a5 a6 a7 0 dac_array
vped_a ped ped_a 0
vbit0 b0 a0 0
vbit1 b1 a1 0
vbit2 b2 a2 0
vbit3 b3 a3 0
vbit4 b4 a4 0
vbit5 b5 a5 0
vbit6 b6 a6 0
vbit7 b7 a7 0
xsteer ped b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ sum avdd 0 vbp dac_steering

.option method=gear reltol=1e-4

* Start Newton near the bias point: from 0 V the units sit deep in weak inversion
* at -40 C and the operating point falls back on gmin stepping, which takes minutes.
* Set the reference loop as well: without A2's nodes and the follower drain, every op
* falls back on gmin stepping even at tt. A2's tail follows its 1.0 V input and sits at
* 1.75 to 1.9 V at every corner. A guess of vdd - 1.5 V sends every ss_cold op to gmin
* stepping, which costs half a minute an op on the extracted array.
.nodeset v(vbp)={vdd-1.2} v(vbn)=1.1 v(vcasp)={vdd-1.7}
.nodeset v(ref_src)=1.0 v(ref_gate)=1.75 v(xvi_ref.fd)={vdd-1.2}
.nodeset v(xa2.o1)=0.77 v(xa2.o2)=0.77 v(xa2.tail)=1.8
.nodeset v(mref)=0.95 v(xsteer.vcasn)=1.55 v(xsteer.vx)=0.72 v(ped)=0.72
* the steering drivers' rail and latches, every bit steered into sum; without them every op
* falls back on gmin stepping, three to eight times slower on the extracted array
.nodeset v(xsteer.vhi)=2.2 v(xsteer.net1)=1.1
.nodeset v(xsteer.gs0)=2.2 v(xsteer.gs1)=2.2 v(xsteer.gs2)=2.2 v(xsteer.gs3)=2.2 v(xsteer.gs4)=2.2 v(xsteer.gs5)=2.2 v(xsteer.gs6)=2.2 v(xsteer.gs7)=2.2
.nodeset v(xsteer.gd0)=0 v(xsteer.gd1)=0 v(xsteer.gd2)=0 v(xsteer.gd3)=0 v(xsteer.gd4)=0 v(xsteer.gd5)=0 v(xsteer.gd6)=0 v(xsteer.gd7)=0
.nodeset v(xsteer.c0)=1.2 v(xsteer.c1)=1.2 v(xsteer.c2)=1.2 v(xsteer.c3)=1.2 v(xsteer.c4)=1.2 v(xsteer.c5)=1.2 v(xsteer.c6)=1.2 v(xsteer.c7)=1.2
.nodeset v(b0)=0.72 v(b1)=0.72 v(b2)=0.72 v(b3)=0.72 v(b4)=0.72 v(b5)=0.72 v(b6)=0.72 v(b7)=0.72
.save i(vsum) i(vmaster) i(vped_a) i(vbit0) i(vbit1) i(vbit2) i(vbit3) i(vbit4) i(vbit5) i(vbit6)
.save i(vbit7) v(mref) i(vr2) v(ref_src) v(vref)

.control
* A failed op leaves no current to read, so its lines in bits.dat carry no number and the DNL
* measurement fails.
op
echo "ref $&i(vmaster)" > bits.dat
echo "ped $&i(vped_a)" >> bits.dat
echo "b0 $&i(vbit0)" >> bits.dat
echo "b1 $&i(vbit1)" >> bits.dat
echo "b2 $&i(vbit2)" >> bits.dat
echo "b3 $&i(vbit3)" >> bits.dat
echo "b4 $&i(vbit4)" >> bits.dat
echo "b5 $&i(vbit5)" >> bits.dat
echo "b6 $&i(vbit6)" >> bits.dat
echo "b7 $&i(vbit7)" >> bits.dat
echo "mref_v = $&v(mref)"
let master_ua = 1e6 * i(vmaster)
echo "master_ua = $&master_ua"
let pedestal_error_lsb = i(vped_a) / (i(vmaster) / 256) - 64
echo "pedestal_error_lsb = $&pedestal_error_lsb"
let r2_ohm = v(ref_src) / i(vr2)
echo "r2_ohm = $&r2_ohm"
let a2_offset_mv = 1e3 * (v(ref_src) - v(vref))
echo "a2_offset_mv = $&a2_offset_mv"
let ref_mirror_pct = 100 * (i(vmaster) / i(vr2) - 1)
echo "ref_mirror_pct = $&ref_mirror_pct"
.endc
.end
