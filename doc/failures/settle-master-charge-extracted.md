# Settle figure on the extracted array still held the master line's start-up

On dac_array's capacitance extraction, settle at ss_cold read 0.306 LSB for the MSB switched
off (signoff sim signoff/pegsar.toml settle --corner ss_cold), over the settling row's 0.25 LSB,
where the schematic array had read 0.114 LSB. The summing node at the first step, 6 us, was
1.5044 V against 1.4987 V once settled. A copy of the deck that wrote the master gate line
showed it still rising: 0.98011 V at 5 us, 0.98512 V at 6 us and 0.98611 V from 9 us, a time
constant of about 0.55 us at the end of its charge. The extraction adds 12.5 pF of wiring to the
line's gates and couples the bit buses to it. The drift went on through the off period, so the
reading 250 ns after the step was compared with a final value that had moved. On the schematic
the same drift (1.5009 V at 6 us) was part of the 0.114 LSB.

The steps now come at 9 us and 12 us, and the bottom case at 18 us and 21 us, eight time
constants after the supply ramp; the clocked run moves with them. At ss_cold on the extracted
array the four errors are then 0.002 to 0.020 LSB, the lowest sum 1.4987 V and the clocked
difference 0.0013 LSB at most (signoff sim, the same command). The converter benches keep one
warm-up conversion, so their first bit trials come after 6.5 us, when the line is within about
0.5 mV of its final level; levels16 reads code 3 first, the level that such a shortfall of DAC
current moves least.
