# CI over its CPU ceiling

Three CI runs of the same converter, on clean clones of the commits that drew vi_stage into the
converter, took 142.0, 149.9 and 156.5 CPU minutes on this machine, against a ceiling of 150 and
an aim of 130. The whole-converter benches already took the merged array, but the block decks
that hold the array and run without mismatch did not: vi_sweep (8.6 CPU minutes), cmp_trip
(10.0), loop (3.2), and the model's block runs inside levels16 and sine, each with the 575 units
and vi_stage's 147 fingers twice.

Fix: those decks run through tools/merged_deck.py, and the model's block runs take the same
merged netlist, with the array merged and vi_stage's fingers gathered. The first finger of each
vi_stage device carries the schematic's own name, so vi_sweep's probes reach it in every netlist.
The next CI run took 112.4 CPU minutes: vi_sweep 2.0, cmp_trip 1.6, loop 1.0, levels16 20.4 and
sine 1.1. The other rows printed the same figures (SNDR within 0.001 dB), but for the kickback
row, which moved from -0.013, -0.037 and -0.006 mV to -0.109, -0.128 and -0.073 mV at tt, ss_cold and
ff_hot, and the loops' phase margins, which moved by up to 0.2 degrees. Gathering the fingers
changes how much junction capacitance the kit adds where Magic gave a finger no area.
