# dac_steering: MSB step into the bare summing-node load at ss_cold

The first steer deck loaded sum with the two 40 kOhm rppd and 0.3 pF only. With the pedestal and
the MSB on, 37.5 uA then pulls sum to 0.69 V at ss_cold (the rppd are 10% high at wcs). That is
below the DAC's compliance of about 1.0 V (unit Vds 0.77 V, cascode and switch), so the MSB
cascode and then its units leave saturation. The node settled to 0.25 LSB only after 202 ns and
read 0.13 LSB at 250 ns, against 0.002 LSB at tt.

In the converter the signal mirror sources isig into sum and the MSB trial is decided near
balance, so sum stays within about 0.5 V of avdd/2. The deck now adds a 37.5 uA source into sum
as the signal mirror at a mid-scale input (0.75 V). The MSB then toggles sum between avdd/2 and
avdd/2 + 0.5 V, and the node settles to 0.25 LSB within 60 ns at ss_cold.
