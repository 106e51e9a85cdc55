# T/H pedestal from the shifter's skewed phases

The th bench first drove sample and sampleb from ideal complementary pulses and showed a
pedestal of 0.4 mV or less. Driven through the kit buffer and the real level shifter, as in the
analog top, it showed -3.3 mV at 0.25 V and -1.5 mV at 1.25 V at tt, about -3.8 mV at zero
input. The shifter's rising output leads its falling one by 1.8 ns, so sampleb turned the NMOS
dummy on while the NMOS switch was still conducting. The source replaced the dummy's charge, and
the switch's own channel charge then landed on the hold cap with nothing to cancel it.

Each dummy is now driven by a minimum inverter from its own main switch's gate (the NMOS dummy
from sample, the PMOS dummy from sampleb), so it turns on only after that switch is off, whatever
the skew between the phases. The th bench at tt (signoff sim th) then gave -0.22 mV at 0.25 V and
+0.36 mV at 1.25 V, and tau 3.05 ns at worst.
