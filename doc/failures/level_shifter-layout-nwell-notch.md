# level_shifter layout: NWell notch between the pull-ups

The shifter's devices stand one a band, and the first drawing left 2 um between bands, which
made the cell 70 um tall. With 0.5 um between bands the kit's DRC found one NW.b error (NWell
space or notch of the same net, 0.62 um) between the wells of MPA and MPB, which are both on avdd
and sit one above the other. The generator's well reaches 0.77 um past each guard ring, so two
such wells 0.5 um apart leave a notch that the rule forbids.

The bands are now 1 um apart, which clears the rule with margin and gives a cell 60.2 um tall.
That run gave no DRC errors and the LVS match.
