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

## Again with every leaf drawn

The CI run on a clean clone of the commit that drew the last leaves (bcecf8e) took 172.2 CPU
minutes, with make dnl200 running beside it on two of the eight CPUs. Against the run above, the
offset bench rose from 46.6 to 65.4 CPU minutes, levels16 from 20.4 to 27.0 and convert from 1.8
to 2.7, and convert400 (9.7) and settle (4.6) now run at three corners. The netlist holds the
steering's drivers and rail and ten extracted shifters; a convert at tt without the shifters'
extraction took 8% less, and without the T/H's the same.

Two causes were found in the logs. Every dnl op fell back on dynamic gmin stepping, because
nothing started Newton at the steering drivers' rail and latches: with them set, dnl on the
array's resistance extraction took 3.4 s against 26.5 s at tt, and 3.6 s at ss_cold, with the
same currents to the last digit (ff_hot still steps, at 20 s). And the offset bench's comparator
part, about two thirds of each sample, searched in 11 halvings at cmp_trip's reltol of 1e-4.

We first ran that part at the converter's reltol of 1e-3, which took about 60% of the time.
Three samples' trip points moved by under 0.07 mV, and the next CI run (88d2890) took 132.0 CPU
minutes, but sample 4 moved from 0.397 to 6.491 mV: a trial decided the wrong way, and the
part's sigma rose from 0.98 to 1.78 mV. That change was taken out.

Fix: benches/dnl.sp sets the steering's nodes. The offset bench's comparator part keeps reltol
1e-4 and halves its 40 mV span nine times instead of eleven, to 0.08 mV, which moved four
samples by 0.025 to 0.030 mV. Its vi, th and noise parts skip the first Newton attempt
(noopiter), since their operating points fall back on gmin stepping anyway, which saved 6 to 8 s
a deck with the same figures. The kickback row keeps cmp_trip's own search.

The CI run on d6dce5b, with these mends and the steering leaf's reference chain, took 140.4 CPU
minutes: offset 54.0, levels16 27.5, convert400 8.2 and dnl 6.2 (115 runs).

## Again on a slower machine

The CI run on a clean clone of 09fbb6e, which changed documents alone, took 178.1 CPU minutes
on a later machine, against 140.4 for the same benches on the machine before. Every bench grew:
offset 65.5, levels16 33.3, dnl 10.3, convert400 10.2, cmp_offset_leaf 6.5, vi_sweep 6.5 and
shifter 4.2. Timed alone on that machine, one offset sample took about 155 CPU s: 104 s for its
comparator part, 24 s for th, 16 s for vi and 7.5 s for noise.

The comparator part's search spanned 20 mV of held input either side of the designed balance.
That span has to cover the sample's own balance at code 128, which its networks move by several
mV, as well as the comparator's trip. Nine trials of about 11.5 s each were spent finding both.

Fix: cmp_trip reads sum - ref_div at its operating point. It then sets each trial's input from
the last trial's input and offset, with the slope between the last two trials, to aim at the
middle of what is left of +-5 mV about zero. The trials therefore only find the comparator's own
trip. The offset bench takes six of them (0.16 mV). The first strobe waits 250 ns for the input
that the operating point sets. The deck solves with KLU. A 20 ns step cap in the quiet precharge
was tried and taken out (design failures, "A 20 ns step cap stopped one comparator run"). The
offset's th part steps at 5 ns at most: the pedestal moved 2.4 uV. vi_offset and
th solve with KLU. The shifter's dvdd sweep, which reads settled levels only, steps at 0.5 ns at
most instead of the delay run's 20 ps. A trtol of 50 was tried first and taken out (design
failures, "Loosening trtol turned a comparator trial the wrong way").

The first CI run with these changes (8d400a2) failed. tools/model_params.py counts cmp_trip's
starting input before it moves the input to the corner's balance, and it found four where it
expected five. So levels16 and sine gave no figures at any corner. Since e0fbf91 it expects
four.

The CI run on a clean clone of e0fbf91, which still had the 20 ns step cap, took 121.4 CPU
minutes. The cap was then taken out. The CI run on a clean clone of 1469b61, without the cap,
also took 121.4: offset 30.4, levels16 26.6, convert400 8.6, dnl 8.4, vi_sweep 5.7,
cmp_offset_leaf 4.6, settle 4.0 and shifter 0.5. Of the 56.7 minutes saved against the run on
09fbb6e, the offset bench's 35.1 and the shifter's 3.7 come from the mends. The other 17.9 are
the scatter between runs on the same machine. The benches that did not change took less as well:
levels16 6.7 minutes less, cmp_offset_leaf 1.9, dnl 1.9, convert400 1.6, vi_sweep 0.8 and settle
0.7. The steps outside ngspice took 2.2 minutes less.

Against the run on 09fbb6e, the offset's comparator part moved from mean -0.264 mV and sigma
0.973 mV to -0.266 and 0.976 mV. The offset's mean - 3 sigma and mean + 3 sigma moved from -4.88
and +5.05 mV to -4.93 and +5.09 mV. The kickback row moved from -0.011, -0.048 and -0.010 mV to
-0.031, -0.047 and -0.008 mV at tt, ss_cold and ff_hot. The model's SNDR moved from 49.53, 49.58
and 49.51 dB to 49.52, 49.56 and 49.49 dB. Every other figure is unchanged.
