# Whole-converter deck stopped with xtrtol=7

ngspice lowers trtol, its factor on the local truncation error, from 7 to 1 in every deck that
holds an XSPICE device; the controller's bridges and d_cosim are such devices. The control
variable xtrtol keeps another value. With `set xtrtol=7` in signoff/pegsar.toml's [spice] init,
a warm-up and one conversion at tt on the schematic took 3779 time points instead of 7158 and
104 CPU s instead of 127, with the same decisions and the summing node within 0.15 mV of the
trtol 1 run before each strobe (two copies of the convert deck, run in ngspice outside signoff). make transitions
gave the same 24 codes as at trtol 1 (signoff sim signoff/pegsar.toml transitions --corner tt
--schematic), and levels16 at ss_cold and ff_hot on the extracted array read every code right.

levels16 at tt on the extracted array stopped at 64.5 us, 2.9 ns after a strobe, with
"Timestep too small ... trouble with xadc.xvi_sig.xdw.xdpwdnw", the reverse diode of the
signal follower's isolated p-well (CI log of the clean clone of the commit that set xtrtol).
A run that ngspice cannot finish gives no codes, and no setting was found in the time left that
keeps the larger steps and is known to finish at every corner and level, so the decks keep
ngspice's own choice of trtol 1 with XSPICE devices, at the CPU time recorded in the ci_time
row of signoff/pending.
