# V-to-I sweep stopped at slow, -40 C when its drives stepped at once

With vi_sweep held as one transient (design failures, "V-to-I sweep as one DC sweep fell back on
gmin stepping at every point"), each level was set by altering the input and the sixteen bit
drives while the run was stopped. In the CI run on the commit that brought the transient sweep,
vi_sweep at ss_cold stopped at 32 us, where the code steps from 79 to 81, with "Timestep too
small" at the deep-well diode of the signal vi_stage. The same deck at 11 points, as the model's
benches run it, stopped in the same way at tt on a copy with R1 drawn 3% short, at the reference
vi_stage's diode. The drives went through 1 kOhm straight into the steering gates, so each step
was a few picoseconds long.

Fix: every drive node has 1 pF to ground, so each step takes about 1 ns, as a level shifter's
output does. vi_sweep at ss_cold then ran all 101 levels and printed the figures of the op at
each level to the sixth digit (follower margin 0.291595 V, diode-cascode margin 0.397695 V,
V-to-I error 0.00726409 against 0.00726407 LSB; signoff sim vi_sweep --corner ss_cold).
