# vi_opamp layout: input labels off their lines

The first LVS of vi_opamp found two extra nets, each holding every gate of one input, and the
ports inp and inn with no gate at all. The input lines above the quad had been shortened to end
at the gate risers, and the labels were left at their old places, just past the line ends, so
they named empty Metal3 and the lines went unnamed. The labels now sit on the lines, between the
risers, and the layout matches the schematic.
