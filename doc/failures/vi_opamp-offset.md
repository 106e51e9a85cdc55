# vi_opamp offset above its share

With a 48 um² input pair and 96 um² NMOS loads, the intercept of A1 with the signal vi_stage (mirror mismatch switched off) showed 1.75 mV sigma over 100 seeds at tt, against the 1.6 mV share. The pair alone gave 1.0 mV. The loads gave the rest because their gm was about 1.4 times the pair's, so their threshold mismatch counted more than their own.

The pair was doubled to 96 um² (48u/2u, eight fingers) and the loads enlarged to 160 um² at the same W/L. Over 200 seeds the op-amp part is now 1.03 mV sigma, the mirror part 0.52 mV and the whole V-to-I intercept 1.19 mV.

The figures in this note come from the block's bench at the time of the change (signoff sim of the
bench named), a run that was not kept; the present figures are those of the CI log.
