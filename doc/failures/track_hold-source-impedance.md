# T/H pedestal with a 10 kOhm source

The switch was widened from 1.5 um NMOS and 3 um PMOS to twice that, for a time constant under
5 ns at slow MOS, 85 C and 3.0 V, where the old switch read 5.25 ns. The dummies stayed at half
size on their old phases (the NMOS dummy from sample, the PMOS dummy from sampleb). Run from the
th bench's source through 1 kOhm and through 10 kOhm at tt, with the transient's step held to
1 ns, the pedestal read -1.32 mV at 0.25 V with 1 kOhm and -3.01 mV with 10 kOhm, against 1 mV.

The source, not the switch, sets where the channel charge goes. Through 10 kOhm the input node
has only its wiring, the source's time constant into 1 pF is 10 ns, and the gate falls in under
1 ns, so nearly all of the NMOS charge lands on the hold capacitor and the half-size dummy takes
back only half of it. The PMOS turns off first (the shifter's sampleb rises about 1.9 ns ahead
of sample's fall), and its gate kicks both nodes through the still conducting NMOS, which a
10 kOhm source cannot drain in time.

We first put a 1 pF cap_cmim (CI) on vin inside the block, so that the input side of the switch
holds as much capacitance as the hold side and the charge splits evenly whatever the source.
With the dummies on their old phases this overshot: +1.17 mV with 1 kOhm and +1.8 mV with
10 kOhm, at every level alike. The PMOS dummy turned on while the NMOS still joined vin and
vhold into one 2 pF node, so only half of its charge came from vhold. Driving the PMOS dummy
from the NMOS dummy's gate (dn), so that both dummies turn on after sample has fallen, gave
-0.14 mV with 10 kOhm but -1.25 mV with 1 kOhm. Through 1 kOhm the PMOS's early kick drains
back to the source before the hold, and the dummy then takes back charge that is no longer there.

The PMOS was then cut to 3 um and later to 2 um (two halves of one 1 um finger), with its dummy
at 1 um. It barely carries current below 1.25 V, and at 1.25 V and slow, 85 C, 3.0 V the time
constant read 3.84 ns with 6 um, 3.85 ns with 3 um and 3.79 ns with 2 um, while the overlap
charge behind the 1 kOhm error falls with its width. At tt the pedestal read -1.25, -0.59 and
-0.34 mV with 1 kOhm for 6, 3 and 2 um, and -0.14 mV with 10 kOhm throughout. With 3 um the
ff_hot_low crossing (fast, 85 C, avdd 3.0 V, dvdd 1.14 V) still read -1.18 mV with 1 kOhm.
