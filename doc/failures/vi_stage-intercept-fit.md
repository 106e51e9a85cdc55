# vi_stage: mirror intercept and the way the line is drawn

The first version of the mirror_intercept bench fitted a least-squares line through five DC
levels (0.25 to 1.25 V in 0.25 V steps) for the input and output currents. On the drawn cell the
20-seed sigma was 0.81 mV at tt and 1.01 mV at ss_cold, over the 0.9 mV limit. The schematic gave
0.93 mV at ss_cold, so the layout was not the cause. Over 100 seeds at ss_cold both gave about
0.92 mV.

The mirror's relative error shrinks as its current rises from about 12 to 62 uA, so the error
current is not proportional to the input, and the intercept depends on the points that the line
is drawn through. The converter's offset takes its V-to-I intercept from the line through the
two ends of the range (vi_offset), so the bench now does the same, and the row judges the
mirror's share of that offset. The least-squares figure is still printed beside it
(mirror_intercept_fit_mv).

| Corner | End points, 20 seeds | End points, 100 seeds | Least squares, 20 seeds | Least squares, 100 seeds |
|---|---|---|---|---|
| tt | 0.69 mV | 0.63 mV | 0.81 mV | 0.74 mV |
| ss_cold | 0.86 mV | 0.79 mV | 1.01 mV | 0.92 mV |
| ff_hot | 0.58 mV | 0.53 mV | 0.68 mV | 0.62 mV |

Note that even with the end points the mirror sits above its 0.7 mV share at ss_cold
(0.79 mV over 100 seeds), and the 20-seed row passes with 4% to spare. More mirror area or source
degeneration would be needed to bring it inside the share.
