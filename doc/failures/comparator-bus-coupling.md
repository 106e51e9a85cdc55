# Comparator trip point from unbalanced wiring

The first drawn comparator matched its schematic but never decided high: with no mismatch, its
trip point at tt lay beyond +10 mV at the inputs, against -0.01 mV on the schematic. Every net ran
on a full-height Metal4 column of one bus, in no particular order, so the clock's column lay
beside lat_n over 137 um and coupled 14 fF into it, against about 1 fF into lat_p. As the
latch-load note found, a few femtofarads on one StrongARM node are tens of millivolts at the
StrongARM and several at the preamplifier's inputs.

We fixed it in three steps, each checked with the trip bench at tt without mismatch:

- Every paired column has a vss shield on either side, the columns mirror each other about the
  bus centre, and a column runs only as far as its connections (trip point -8.2 mV).
- The right-hand devices left the bus on Metal5 and the left-hand ones on Metal3, which loaded
  lat_p and xp more than lat_n and xn. Both sides now leave on Metal3, the right-hand gates from
  below, and each ring tie runs beside its own device's gate exit (trip point -1.7 mV, lat_n and
  lat_p within 0.1 fF).
- pa_n and pa_p each lie between an avdd and a vss track at the resistor row, and pa_n's track runs
  on to the pa_p column (trip point -0.7 mV).

The cross-quad keeps Metal5 exits on its right-hand halves, because its diagonal halves reach
across the centre on every terminal, and each preamplifier net has one exit of either kind.
