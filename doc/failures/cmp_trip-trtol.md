# Loosening trtol turned a comparator trial the wrong way

To cut the offset bench's CPU time, we tried trtol 50 (ngspice's default is 7) in
benches/cmp_trip.sp, which the offset bench's comparator part runs. It spaces the time steps
on the clock edges, where three quarters of a trial's steps lie, and leaves Newton's tolerance
at reltol's 1e-4. On eight mismatch samples of the offset bench at tt, the real-network trip
moved by 0.9 uV at most against trtol 7, and each run took a third less time. In
benches/cmp_offset_leaf.sp, three of six samples (two at each corner) moved by one 0.02 mV
step.

Then cmp_trip's own run at ff_hot, with the array merged and no mismatch, read a real-network
trip of -2.485 mV, against -0.685 mV before and -0.685 mV from its ideal sources. Its second
trial, at -2.48 mV of sum - ref_div, decided high, and with trtol 7 the same trial decides low.
A trip point 1.8 mV off is not a resolution effect. Loosening the truncation error on the
strobe edge changes the latch's start from its input, just as reltol 1e-3 did before (design
failures, "CI over its CPU ceiling").

Cause: the decision of a latch that starts from a few mV is a property of the waveform's
accuracy on the strobe edge. That accuracy is what trtol trades for time.

Fix: trtol stays at ngspice's default in cmp_trip and cmp_offset_leaf. The time now comes from
fewer trials. The search bisects sum - ref_div directly from the operating point's offset, so the
trials no longer cover the sample's balance, only the comparator's own trip. cmp_trip solves
with KLU.

## A 20 ns step cap stopped one comparator run

We next capped the steps at 20 ns instead of the 5 ns print step, in cmp_trip and in
cmp_offset_leaf, so that only the quiet precharge would take longer steps. cmp_trip's real trip
moved by 2, 11 and 5 uV at tt, ss_cold and ff_hot against 5 ns, and two leaf samples at each
corner gave the same trip points, about 8% sooner. CI on a clean clone of e0fbf91 passed with
the cap. Then make matching200 ran cmp_offset_leaf over 200 seeds at each corner, and tt sample
185 stopped at 1.62 us with "Timestep too small ... trouble with node vbn". The same deck with
5 ns steps finishes and reads a trip of 0.99 mV.

Cause: not traced further. The step cap is the only difference between the run that stops and
the run that finishes.

Fix: both decks step at 5 ns at most again. The cap saved about 2 CPU minutes in CI.
