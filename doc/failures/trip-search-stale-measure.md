# One-transient trip search could reuse a trial's measures

When cmp_trip's searches became one transient each, the vectors that `meas` writes stayed in the
run's plot from one trial to the next, because the plot is no longer destroyed between trials.
ngspice leaves a vector unchanged when its measure fails, so a trial whose run had stopped short
of its read time would have taken the decision and offset of the trial before it. vi_sweep, held
as one transient the same way, read the last point of its vectors without checking that the run
had reached the level's stop. Neither case occurred in a run here; it was found by reading the
decks.

Fix: before its measures, each trial sets every measured value to one that fails it (a decision
below zero, an offset of 1 V, no supply), and a trial or a level counts only when the run has
more points than at the last stop and has passed this stop. A restarted or stalled run therefore
fails the bench. In a small ngspice deck a failed `find ... at=` left the value set before it.
cmp_trip and vi_sweep at tt printed the same figures afterwards (signoff sim), and so did the
last CI run.
