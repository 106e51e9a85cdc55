# Open DAC master in the first analog top

The first whole-converter run at tt read code 255 at every level, and settle showed the
summing node at 2.40 V whatever the MSB did. The replica V-to-I output was wired to mref_cas of
dac_steering, which has no master cascode behind it, while the array's master sat alone on mref.
The master gate line floated near 0 V, so the DAC sank no current and every trial was kept.

The replica output, the master and the steering port are now tied together on mref in
netlist/pegsar_analog.spice. settle then showed the node moving by 128 LSB (3.91 mV a LSB) and
convert read within 2 LSB at tt.
