# sum_load: TopVia1 enclosure at the capacitor straps

The first drawing of sum_load failed the kit's DRC on TV1.d, 12 times: TopMetal1 must enclose
TopVia1 by 0.42 um. Each capacitor's top plate left on a TopMetal1 strap 2 um wide and landed on
a Metal5 pad through a 1.6 um TopVia1 area, so the strap covered the via by only 0.2 um at its
sides and end.

The TopVia1 area is now 0.8 um square under a 3.6 um TopMetal1 pad at the end of the strap, and
the Metal5 pad below it is 2.8 um. The next `signoff run signoff/sum_load.toml --only drc,lvs`
gave no DRC errors and the LVS match.
