# vi_stage output against the bare summing-node stand-in

The first DC runs loaded the signal mirror with the summing-node stand-in alone (40 kOhm to avdd and to vss). At 1.3 V input the mirror sourced 62 uA into the 20 kOhm Thevenin load and the node rose to 2.86 V at tt. The output cascode left saturation and the copied current was 5% low.

In the converter the DAC sinks the same current and holds the node within about 0.5 V of avdd/2, so the benches now add a sink at balance (vhold/20k) as the DAC stand-in. With the node held, the output current changes by 0.03% from 1.0 to 2.3 V on the node at ss_cold, which is the mirror's real compliance.
