# Steering leaf bench fed the master from an ideal current source

steer_leaf gave the array's master line 50 uA from an ideal current source, where the converter
feeds it from the reference V-to-I (A2, vi_stage and R2). The bench now drives the master from
that chain, as the dnl bench does, and signoff/dac_steering.toml takes their schematics as
fixtures. The row read 2.93, 2.69 and 3.58 fC at tt, ss_cold and ff_hot before and 2.98, 2.73
and 3.77 fC after (signoff run signoff/dac_steering.toml), against 16 fC.

We also tried sum free, loaded by sum_load, the comparator in precharge and the signal V-to-I
at code 128's balance. The row then read 49.2 to 50.4 fC at every corner, the same in both
directions: the block's sum pin charging over the 0.5 V that the MSB moves sum, which is part
of the node's own settling and not a steering error. sum stays held at avdd/2 as the ammeter,
as in the dnl bench, and the settle bench judges the swing on the whole converter.
