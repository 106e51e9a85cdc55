# dac_steering: inverting drivers broke before they made

The first steering pair had an HV inverter in front of each switch gate, with the sum switch driven
from db and the dump switch from d. The inverters had a strong PMOS and a long weak NMOS, to give a
fast rise and a slow fall.

At tt the MSB cascode drain (c7) fell from 2.11 V to 1.45 V and b7 dipped by 20 mV at each edge,
because both switch gates sat near 0 V for about 1.5 ns. The level shifter's rising output always
leads its falling one by that much (the pull-down NMOS is fast and the weak cross-coupled PMOS is
slow). An inverter turns the leading rising edge into a leading falling edge, so the switch that
had to turn off went first in both directions. The weak NMOS could not make up for it, because a
switch gate is only a few fF.

The inverters were removed and each switch gate is now driven directly by the shifter output of
the same sense (sum switch from d, dump switch from db). The shifter's own skew then turns the new
switch on before the old one turns off, and c7 stays above 1.85 V through both edges at tt.
