# dac_steering: full-swing switch gates kicked sum at every update

The steering pair's gates came straight from the level shifters, 0 V to avdd. The switch that
was on then sat in triode, so the cascode drain ck followed sum (about avdd/2) while the bit
sank from sum, and sat one Vgs below avdd while it dumped. A DC run at tt with sum at 1.65 V
put c7 at 1.61 V (sinking) and 2.11 V (dumping), and c0 at 1.65 V and 2.37 V. Each bit that
turned on emptied its ck capacitance into sum through the switch, and each bit that turned off
charged it again from avdd.

One conversion at code 85, tt, with its waveforms saved, showed it edge by edge. Where bit 5
turned on, c5 fell from 2.23 V to 1.81 V within 4 ns of the clock edge while sum rose 102 mV
above its level before the edge. Over the trials of bits 5 to 0, sum rose 135 to 229 mV above
its settled value (103 to 201 mV above both its level before the edge and its settled one) and
was back within 0.25 LSB 86 to 103 ns after the edge. The MSB alone, with sum held at 1.65 V,
failed to steer 29 fC at each change. At the bottom of the range at ss_cold the MSB's ck swung
from 0.98 V to 1.80 V, and the settle bench read 19.7 LSB of excursion.

Each switch gate is now driven inside the block from a rail vhi of about 2.25 V: four copies of
the vbp current in a switch replica over a long diode, with a 1.35 pF cap_cmim. The on switch
is then saturated, and ck sits at vhi minus the switch's Vgs in either state, 0.3 to 0.8 V
above the bit line (the MSB at ss_cold, bit 0 at ff_hot). The drivers are a cross-coupled NAND
pair, so a switch turns off only once its partner is on, whatever the shifter's skew. The
switches are 1 um long, because at 0.45 um the drain's pull moved ck by 45 mV between sum and
avdd, against about 20 mV at 1 um. The MSB pair is 8 um wide, since at 4 um its triode drop at
the bottom of the range left the cascode 0.066 V of room at ss_cold (0.094 V now, 0.133 V with
full-swing gates).

The same conversion then showed sum 18 to 35 mV above both levels. A bump of 24 to 26 mV also
comes at edges where the DAC does not change, and on ref_div: it is the comparator's precharge,
outside the steering. sum - ref_div stayed within 9.2 mV of both levels, against 85 to 173 mV
before, and the MSB now fails to steer 3.1 fC. The time back within 0.25 LSB is the summing
node's own settling, 18 to 88 ns after the edge.
