# dac_array: operating point takes minutes at ss_cold

At ss_cold the dnl and steer decks spent two minutes or more on each operating point, and a 2.2 us
steer run did not finish in 25 minutes. At tt the same decks ran in under 30 s. The log showed
dynamic gmin stepping at every op.

From the all-zero starting guess the 575 long units (W 2u, L 50u) sit deep in weak inversion at
-40 C, so Newton fails on the first try and falls back on gmin stepping, which is slow with this
many PSP devices. The array alone still converges quickly, but together with dac_steering it does
not.

Both decks now give .nodeset values for mref, vcasn, vx, ped and b0 to b7 (0.95, 1.55 and 0.72 V).
Newton then converges at once, and an ss_cold op of array and steering takes about 2.5 s. A deck
that instantiates the DAC without nodesets, or starts from a supply ramp with uic, should expect
the same slow start.
