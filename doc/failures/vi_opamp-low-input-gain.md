# vi_opamp gain at the bottom of the input range

The signal loop gain at 100 Hz fell to 66.8 dB with the held input at 0.25 V at ff_hot, against more than 85 dB elsewhere. The PMOS pair drains sit one NMOS load Vgs above vss, and at ff_hot the pair's threshold is lowest, so with its gate at 0.25 V the pair was at the edge of saturation.

The NMOS load was widened from W/L 3 to W/L 6.4 (now 32u/5u in four fingers) to lower its Vgs. The loop gain at 0.2 V input and ff_hot is now 77.8 dB. The second-stage NMOS was changed with it to keep the same current density, so no systematic offset was added.

The figures in this note come from the block's bench at the time of the change (signoff sim of the
bench named), a run that was not kept; the present figures are those of the CI log.
