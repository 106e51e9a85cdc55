# The model's trip search missed its range with R1 drawn short

The model's benches take the comparator's trip point from cmp_trip's real-network search, which
starts from 0.7538 V, the balance at code 128 with the designed gain, and spans 10 mV either
side. With R1 drawn 3% short (the planted fault tests/faults/r1_drawn_short.patch) the balance
moves by about 21 mV, so every trial decided the same way and the search failed with "a trip
point lies outside its search range" (signoff sim sine --corner tt on a copy with the patch).
The sine bench then printed no SNDR, and the fault would have been caught by a bench that could
not run rather than by the SNDR it moves.

Fix: the model's benches centre the search on the balance at code 128 that the same corner's
V-to-I and DAC runs give, (unit (pedestal + w7) - intercept) / slope. On the patched copy the
sine bench at tt then gave 33.65 dB with 1147 samples beyond the code range, and 49.65 dB
unpatched.
