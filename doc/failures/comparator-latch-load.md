# Comparator offset from the SR latch load

The first comparator drove a NAND SR latch straight from the StrongARM outputs. With no
mismatch, cmp_trip at tt found a trip point of 18.5 mV at the comparator inputs, against a few
microvolts expected from a symmetric circuit.

The NAND inputs load the two StrongARM outputs unequally. Which of the two NAND gates has its
series NMOS conducting, and so which output sees the larger gate and Miller capacitance, depends
on the decision that the latch holds. In the StrongARM a few femtofarads of imbalance on the
output nodes act as an offset of tens of millivolts, and the preamplifier divides it by 4 only.

An inverter now sits on each StrongARM output, and the latch is built from NOR gates. Both inverters
see a high input in every precharge, so the StrongARM outputs carry the same load whatever the
held state. The trip point at tt then fell to within the 10 uV resolution of the search, and
cmp_resolve shows both a rising and a falling decision at 2 mV.

The figures in this note come from the block's bench at the time of the change (signoff sim of the
bench named), a run that was not kept; the present figures are those of the CI log.
