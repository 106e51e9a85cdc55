# dac_steering: 1 um cascode fingers made the layout twice the array's width

The first layout drew every cascode as the schematic had it, one 1 um finger a unit current:
128 fingers for the MSB and 64 each for bit 6, the pedestal and the bias diode. The cell came
out 814 um wide against the array's 432 um, and its capacitance extraction held 482 devices
against the schematic's 97. One warm-up and one conversion of the whole converter took 249 CPU
s with that extraction in place of the schematic (114 s), and sum carried 167 fF of the
block's wiring, most of it on a Metal5 strap across the whole cell.

The cascodes now keep their width and length in fingers of up to 4 um, so their W/L a unit
current is unchanged and the bias diode still matches them. The cell is 428 um wide and its
extraction holds 196 devices. The sum strap runs only between the pedestal's column and bit
0's, and sum takes the outer column of each bus with an empty one beside it. With the shorter
cascode bars that brought sum's wiring to 91 fF.
