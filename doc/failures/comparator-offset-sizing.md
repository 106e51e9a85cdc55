# Comparator offset with the first StrongARM sizing

With a preamplifier gain of 3.9 (28 kOhm loads), a StrongARM input pair of 8u/1u and latch
pairs of 4u/0.6u, cmp_trip over 10 mismatch seeds at tt gave an input offset sigma of
2.14 mV against the 1.6 mV target.

Runs with mismatch switched off in all but one group of devices (mm_ok=0 on the rest) showed
the StrongARM latch pairs as the largest share, then the preamplifier pair, the StrongARM input
pair and the precharge and clock devices. At L of 1u and below, the kit's 3 nm length mismatch
adds a current-factor error that the StrongARM meets at a large overdrive, so it counts as
several millivolts at the StrongARM input.

The preamplifier loads were raised to 50 kOhm (gain 6.8 at tt), the StrongARM input pair drawn
at 16u/2u and the latch pairs at 8u/2u. The same 10 seeds then gave 1.33 mV. The decision time
at 2 mV grew from 0.8 ns to 3 ns, far inside the 100 ns window.

The figures in this note come from the block's bench at the time of the change (signoff sim of the
bench named), a run that was not kept; the present figures are those of the CI log.
