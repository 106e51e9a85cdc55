# vi_stage: guard rings left off avdd

Once the row tracks were cut short of the dummies, the PMOS guard rings, the band that joins them
and the isolbox's NWell ring formed a net of their own. Signoff's comparison of the extraction
with the schematic found it: 10 nets against 9, with the bodies of every PMOS on an unnamed net.
Before, the rings had reached avdd only through the dummies' stripes on the avdd track.

The mirror row's avdd track now runs on over both dummies and meets their Metal2 ties, so the
rings and wells are on avdd by metal.
