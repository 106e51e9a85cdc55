# vi_opamp layout: label tabs beside gate pads, and a lone via stack

Two small DRC faults followed the first clean extraction.

- M1.e: the avdd and vss label tabs widened the ring's Metal1 row in front of the gate pads,
  which are 0.185 um from the ring. That is enough beside the 0.16 um ring, but not beside a line
  over 0.3 um wide. The tabs moved past the ring corners, beyond the last gate pad.
- M4.d: the via3 and via4 that take M5's drain onto the capacitor's bottom plate left a Metal4
  island of 0.10 um², under the 0.144 um² minimum. A 0.8 um square of Metal4 now covers them.
