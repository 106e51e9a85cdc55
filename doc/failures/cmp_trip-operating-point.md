# Comparator trip search lost its operating point at two seeds

The offset bench's CI run (clean clone, 20 seeds at tt) gave no value at seeds 6 and 13. Their
comparator part, the trip-point search of cmp_trip with the real V-to-I, DAC and summing node
around the comparator, stopped with "Transient op failed, timestep too small": gmin stepping,
true gmin stepping and source stepping all failed at some held inputs (seed 6 at 0.7388 and
0.7488 V, not at 0.7538 V). Each trial's operating point also started from the last trial's
end, so one failure left NaN behind and every later trial failed as well. The solver, not the
circuit, lost the operating point: the same seeds' trials all converge and decide once the
search starts each trial from node sets, below. The whole-converter benches run without
mismatch, so they say nothing of these seeds.

The search now resets the circuit before each trial and alters the input after the reset, gives
the loops node sets at their own operating points, and puts a 1 TOhm shunt on every node
(`rshunt`), which carries at most 3.6 pA. Re-run at seeds 6 and 13 from the CI run's
mismatch headers: trip_real_mv -1.90 and +1.81, kickback_error_mv -0.28 and -0.29. At tt
without mismatch (signoff sim cmp_trip) trip_real_mv is -0.321 against -0.320 before; the ideal
search's figure moves between -0.015 and +0.015 mV from one version of the deck to another,
about one step of its 10 uV bisection either way.

Later, each search became one transient from one operating point (design failures, "Comparator
trip search lost its operating point at one seed in 200").
