# vi_opamp phase margin after the larger pair

Doubling the input pair for offset raised the first-stage gm, and the V-to-I loop phase margin fell from about 73 to 56.6 degrees at ff_hot, too close to the 55 degree limit. The Miller capacitor was 2 pF with a 10 kOhm nulling resistor.

Cc was raised to 3 pF and the nulling rppd to 48 um length (about 12.4 kOhm). The loop bench now gives 80 degrees or more at the three sign-off corners (CI run of a clean clone), and 76.2 to 84.7 degrees with 10.3 dB or more gain margin at the six crossings of make crossings ("Block benches at the crossings").
