# Comparator resolve bench found no operating point at slow, -40 C, avdd 3.6 V

make crossings ran cmp_resolve at slow MOS, -40 C, avdd 3.6 V and dvdd 1.14 V (the level
shifters' hard case) and got no figure. Gmin stepping, true gmin stepping and source stepping all
failed from zero, and the transient stopped at its first point with "trouble with node vbn", the
bias. The same deck ran at tt, ss_cold and ff_hot, and at the same crossing the bias started from
its supply ramp (startup) and cmp_trip, which has the same bias, clock shifter and comparator,
decided both ways. The circuit was not at fault: the operating-point solver lost the bias loop.

cmp_resolve now starts Newton from the bias loop's own levels and the comparator's tail, and
puts a 1 TOhm shunt on every node, as cmp_trip does. Node sets alone were not enough. At the
crossing (signoff sim benches/crossings.toml cmp_resolve --corner ss_cold_high) it now decides
right and resolves in 2.31 ns; at tt, ss_cold and ff_hot it gives 2.858, 2.877 and 2.897 ns, the
same as before to four digits.

The bench also printed no decision flag when the decisions were wrong, because the timing
measures found no edge and voided the run. It now prints resolve_right first and times the edges
only when the decisions were right, so the planted preamplifier fault reads resolve_right = 0.
