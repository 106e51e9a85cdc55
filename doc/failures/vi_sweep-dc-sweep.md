# V-to-I sweep as one DC sweep fell back on gmin stepping at every point

vi_sweep took 7 to 8 CPU minutes a corner on the extracted array (CI log's cpu table), because
each of its 101 levels was a fresh operating point, and each fell back on dynamic gmin stepping.
A single `dc vin 0.25 1.25 0.01` sweep was tried instead, with B-source bit drives that follow
the input to its balancing code, so that each point could start from the one before. At tt
(signoff sim vi_sweep) it fell back on gmin stepping at every point all the same, with singular
matrices reported at the rppd bodies' inner nodes, and stopped at vin = 0.5 V after source
stepping and the transient operating point failed. With itl2 raised to 400 it still stepped gmin
at every point, and the run was stopped after 26 points.

Fix: the sweep is one transient from one operating point that holds each level for 1 us and
reads every figure at the end of its hold (benches/vi_sweep.sp). At tt it prints the same
figures as the op at each level to the sixth digit, in 107 CPU s against 474 (design review
DR14).
