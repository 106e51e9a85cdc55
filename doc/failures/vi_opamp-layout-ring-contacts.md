# vi_opamp layout: abutted guard rings of different pitch made contact bars

The first vi_opamp layout placed M5's guard ring against the bottom ring of the lower mirror row,
as the rows of the cross-quads abut. KLayout's deck reported 500 or so CntB errors (ContBar
length, space, space to Cont and Metal1 enclosure), all along that one shared edge at y = 9.59 um.
M5 has four fingers of 5 um and the mirror row has two-finger devices and dummies, so the two
rings' contact rows lie on different x grids. Where they overlapped, Magic's contacts merged
into oblong cuts, which the deck takes for contact bars.

Rings abut only where the devices on both sides share a pitch (the rows of each cross-quad).
M5 now sits 1.2 um below the mirror rows with a ring of its own, and two Metal1 straps at the
outer corners join it to the dummies' ring.
