# Clocked settle part printed nothing

The first settle run at ss_cold gave msb_error_lsb for both steps and then stopped with an
error in its second, clocked transient. The deck kept the held values as vectors of the first
plot and used them after `reset`, and those vectors go with their plot.

The held values and the node LSB are now carried into the second run as variables (`set
held_off = $&sum_off_250`), and the deck also prints the shifted clock in the evaluation
half-cycle (clock_eval_v) to show that the comparator strobes. The re-run at ss_cold printed
clock_eval_v 1.9e-12 V and clocked differences of 0.0010 and 0.0013 LSB.
