# vi_opamp phase margin after the larger pair

Doubling the input pair for offset raised the first-stage gm, and the V-to-I loop phase margin fell from about 73 to 56.6 degrees at ff_hot, too close to the 55 degree limit. The Miller capacitor was 2 pF with a 10 kOhm nulling resistor.

We raised Cc to 3 pF and the nulling rppd to 48 um length (about 12.4 kOhm). The margin is now 80 to 84 degrees with 10.2 dB or more gain margin at every sign-off corner and crossing.
