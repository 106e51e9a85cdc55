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
(run in ngspice outside signoff). Why the operating point is not found at those inputs is not
known. The 20 seeds of the CI run all converge.

Fix: each search is now one transient from one operating point at the starting input, 0.7538 V,
where the node sets have always converged, and the run resumes after each decision with the next
input instead of finding a new operating point (benches/cmp_trip.sp). A copy of sample 151's
comparator deck, with its mismatch header and cells and the new search, run in ngspice outside
signoff, found its operating point and decided all ten trials: trip_real_mv -0.269. make
offset200, run again with that search (on 8 workers), ran all 200 samples: sigma 2.000 mV,
mean - 3 sigma -6.115 mV (design review DR16).
