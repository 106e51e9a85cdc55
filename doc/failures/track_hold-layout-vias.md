# track_hold layout: vias, gate pads and the sample line

The first drawing of track_hold extracted 32 nets against the schematic's 8, with every strip of
the switch on a net of its own. Its via2 areas were 0.19 um square, the size of one cut, and
Magic writes no cut into a contact area that small. At 0.2 um square, as the other leaves draw
them, the layout matched.

The kit's DRC then gave 22 M2.d (Metal2 area under 0.144 um2), 44 M2.b, 8 M3.b and 4 TM1.b
errors. A single-finger PCell's gate pad is 0.23 by 0.29 um of Metal2, under the minimum area
when nothing lands on it, and the 0.32 um Metal2 square that our via proc put round each gate
via came within 0.2 um of the strips. Each gate pad is now lengthened outward to 0.23 by 0.69 um,
and the gate's via2 sits on that extension, 0.5 um beyond the diffusion, where the pad alone
encloses it and its Metal3 clears the row bars. A strip's via2 has Metal2 only 0.005 um wider
than the cut at its sides. The Metal3 bars were 0.3 um tall
under 0.32 um via pads, which left 0.01 um notches, and are now 0.34 um. The TopMetal1 pad at
each capacitor strap stood 1.5 um from the plate's own TopMetal1, and now stands 1.8 um off.

With DRC clean and LVS matched, the drawn T/H read a pedestal of -0.66 mV with the 10 kOhm
source at tt, flat over the five levels, against -0.12 mV on the schematic. The sample line ran
on Metal3 0.28 um from the NMOS row's vhold bar over the whole row, and its falling edge coupled
into the hold node. The gate lines now run beyond the rings, 1.75 um from the row centres, and
each gate pad reaches its line on a short Metal3 stub. The pedestal then read -0.33 mV at tt,
-0.26 mV at ss_cold and -0.43 mV at ff_hot with the 3 um PMOS, and with the final 2 um PMOS
-0.36, -0.28 and -0.48 mV.
