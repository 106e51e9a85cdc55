# bias layout: Metal2 under the minimum area on the start-up strips

The first drawing of bias matched its schematic but failed the kit's DRC on M2.d, four times:
a Metal2 shape must cover 0.144 um². The start-up pull-ups MS2 and MS3 are 0.5 um wide, and the
kit's FET generator puts a Metal2 strip of 0.2 by 0.44 um (0.088 um²) on each source and drain.
Two of the four strips carry a via2 and two carry nothing, but all four stand alone on Metal2.

Each strip of a device under 1 um wide now gets a Metal2 patch 0.4 um wide on its outer side,
away from the gate pads, whose corners would otherwise come within 0.21 um of it. The next
`signoff run signoff/bias.toml --only drc,lvs` gave no DRC errors and the LVS match.
