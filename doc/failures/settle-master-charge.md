# Settle figure taken before the master gate line had charged

With the supplies ramped from 0 V and the MSB switched at 3 us, settle read 33 LSB of error
at tt. The master gate line of the DAC carries the gates of all 575 units (about 57,000 um2 of
gate), and the replica's 50 uA charges it to its 0.92 V bias only after about 3.5 us. The
summing node was still drifting when the step came.

The steps moved to 6 us and 9 us, and the final values are taken just before the next step. The
error is then 0.06 LSB at tt and 0.11 LSB at ss_cold. The converter benches keep a whole warm-up
conversion after reset for the same reason.
