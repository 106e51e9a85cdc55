# dac_steering: the driver rail's slow recovery showed at 125 ns

The first rail for the switch drivers was one copy of the vbp current (about 12 uA) in the
switch replica and the long diode, with 1.35 pF on vhi. Each change draws the new switch's
gate charge from vhi, about 40 fC for the 8 um MSB switch. vhi then sagged by tens of mV and
came back with the stack's time constant, 100 to 200 ns, and the ck of every bit that sank from
sum followed it and drew its charge from sum on the way back. At ss_cold the settle bench read
0.54 LSB at 125 ns after the MSB turned on, against 0.38 LSB with full-swing gates, while the
250 ns figures were unchanged.

An NMOS follower from avdd for vhi, biased by a copy of the stack's current, was tried next.
Its gate must sit one Vgs above vhi, about 3.2 V, and at ss_cold with 3.0 V the stack's PMOS
left saturation: vhi fell to 1.85 V and c7 to 0.74 V, below the bit line, so the cascode
entered triode.

The rail now carries four copies of the vbp current (48 uA) in devices four times as wide, so
the level is the same and the stack's time constant is about 30 ns. In a conversion at tt vhi
sags 21 mV at a change and is back within 2 mV after 50 ns. The same step at ss_cold reads
0.37 LSB at 125 ns. The rail costs 0.12 mW more at tt.
