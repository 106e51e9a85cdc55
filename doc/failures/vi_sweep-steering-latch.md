# V-to-I sweep stopped again on the steering latch

Once dac_steering drove each switch from a cross-coupled NAND pair on its own rail, vi_sweep
stopped with "Timestep too small" a few ns after a code change, always at a diode of a vi_stage
isolbox: at the sixth level at tt, at 25 us at ss_cold, and at the ff_hot_low and ss_hot
crossings. It stopped in the same way with the steering, bias and track_hold as schematics. The
same deck with the previous steering schematic put in its place ran all 101 levels
(mirror_margin_v 0.105279 at tt), and so did the new steering with the isolbox taken out of a
copy. The run failed where the latch flipped, both gates near 2.2 V, with nothing out of range on
the follower's source.

The sweep set each level by altering DC values while the run was stopped, so every edge came
without a breakpoint. Slower drives (10 pF) or a 1 TOhm shunt on every node alone moved the stop
to another level at tt; both together ran at tt but stopped at 25 us at ss_cold, and on top of
them itl4=100, gmin=1e-10, abstol=1e-10, reltol=1e-3, trap, maxord=2, a 10 ns step limit and a
0.1 ns print step each moved the stop at ss_cold to another level, and none removed it.

Fix: the input and the sixteen drives are PWL sources whose waves the deck sets once before the
run, with a 1 ns edge at each level, and the run stops and reads each level as before. The
sweep then ran all 101 levels at tt and ss_cold with 1 pF drives as before (mirror_margin_v
0.10528 and 0.061985, vi_error_lsb 0.0014872 and 0.0023559; signoff sim vi_sweep).
