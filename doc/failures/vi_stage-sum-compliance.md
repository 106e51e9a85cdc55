# vi_stage output against the bare summing-node load

The first DC runs loaded the signal mirror with the summing-node resistors alone (40 kOhm to avdd and to vss). At 1.3 V input the mirror sourced 62 uA into the 20 kOhm Thevenin load and the node rose to 2.86 V at tt. The output cascode left saturation and the copied current was 5% low.

In the converter the DAC sinks the same current and holds the node near avdd/2. The V-to-I benches (loop, vi_offset, vi_sweep) therefore carry the real DAC, driven by the real reference V-to-I and set to the code that balances each input, floor((vin - 0.25 V) x 256), with sum_load and the comparator on the node. An earlier version of these benches held the node with an ideal sink at balance (vhold/20k). That sink stood in for the DAC and has been replaced. With the node held by the sink, the output current changed by 0.03% from 1.0 to 2.3 V on the node at ss_cold.
