# Comparator trip search lost its operating point at one seed in 200

make offset200, on the extracted array, ran 199 of its 200 samples. At sample 151 the comparator
part (cmp_trip's real-network search at part seed 2418) found no operating point in some of its
ten trials. Dynamic and true gmin stepping failed in five trials and source stepping in three of
those. The transient operating point then found two of the three, and in the third the run
stopped at its first point with "trouble with node xdut.lat_n", the StrongARM's latch, so the
search had no decision to bisect on. The node sets and
the 1 TOhm shunts that mended seeds 6 and 13 (design failures, "Comparator trip search lost its
operating point at two seeds") were in place.

Copies of that deck with itl1 raised to 500, and with srcsteps=50 as well, failed the same way
(run in ngspice outside signoff). The cause is not found and the bench is not mended, so the
200-seed run gives no figure and stays listed in signoff/pending. The 20 seeds of the CI run
all converge.
