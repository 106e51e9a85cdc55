# Signal mirror cascode window

vi_sweep at ff_hot put the diode-side PMOS cascode (MAC) of the signal mirror 0.181 V into
triode at 0.25 V of input, while MA kept 0.55 V of margin. vcasp came from a 1.5 um PMOS diode
whose overdrive grows at the fast, hot corner, so MA's Vsd was largest exactly where MA's own Vsg
was smallest. Each attempt below ran vi_sweep at 11 points, at tt, ss_cold and ff_hot, on the
schematic mirror with the array's extraction (a scratch copy of the netlists), and reads the
least Vds - Vdsat of MA, MAC, MB and MBC over 0.25 to 1.25 V.

| Attempt | Mirror MA/MB | Cascode MAC/MBC | vcasp diode | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| as landed | 48/4 um | 40/1 um | 1.5/2 um | 0.109 | 0.016 | -0.181 |
| 1 | 96/4 um | 120/1 um | 1.5, 4, 12/2 um | best 0.036 (4 um) | -0.013 | 0.034 |
| 2 | 96/2 um | 240/1 um | 3, 4/2 um | best 0.156 (4 um) | 0.091 | -0.067 |
| 3 | 192/2 um | 240 and 480/1 um | 6, 7, 7.5, 8/2 um | best 0.105 (480, 8 um) | 0.062 | 0.021 |

The landed sizes are attempt 3's best. Wider devices cut the change of MAC's Vsg over the 5 to 1
current range, and the wider diode makes vcasp follow the threshold instead of the bias current.
The 0.1 V target is still missed at ff_hot: there MAC needs MA's Vsd under about 0.42 V at the
lowest current and MA needs it over about 0.36 V at the highest, while Vsd(MA) moves about
0.07 V between the two with any fixed vcasp. The mirror_margin row stays open in the pending
list. One case of attempt 3 (7.5 um diode) stopped with a timestep too small at the follower's
isolbox diode at ff_hot; the landed 8 um case runs clean.

Fix left: a cascode bias that follows the signal current, such as a replica branch fed from fd.
