# Offset bench's comparator search missed its bracket at one sample

In the CI run of the commit "The converter's benches take vi_stage's extraction with each
device's fingers gathered under its schematic name", sample 4 of the offset bench stopped with
"a trip point lies outside its search range" in its comparator part. The part searches the input
for the comparator's decision at code 128, 10 mV either side of the designed balance (0.7538 V),
and reads the comparator's trip from sum - ref_div at the bracket. That part's own draws of A1,
A2, the mirrors and the array moved the balance by more than 10 mV: every trial decided low, and
sum - ref_div was still -1.4 mV at the top of the bracket. A gain error of 1% alone moves the
balance by 7.5 mV at code 128.

Fix: the offset bench widens the real-network search to 20 mV either side, in 11 steps, so that it
still bisects to 20 uV. The kickback row's own cmp_trip run keeps its 10 mV.
