# pegsar

pegsar is an 8-bit current-mode successive-approximation ADC hard block for IHP SG13G2. It
converts 0.25 to 1.25 V at 200 kS/s without trim and digitises the RSSI detector and baseband DC
levels of a radio's gain-control loop. The held input is forced across a 20 kOhm rppd by an
op-amp and an NMOS follower, and a cascoded PMOS mirror copies that current into a
resistor-loaded summing node. A replica of the same V-to-I converter on the 1.0 V reference sets
the unit current of a binary NMOS current DAC at 1/256 of the reference current, so full scale
is a resistor ratio. The DAC sinks its trial current from the summing node, and a preamplifier
and StrongARM comparator decide the sign against a twin of the node's divider. A ten-state
SystemVerilog controller runs one conversion in ten clocks of 2 MHz and shifts the code out MSB
first.

```
 vin -Rs- track_hold - vhold - A1 - follower - R1 (20k) ; mirror --> sum <-- DAC (64 + code units)
 vref -Rs-------------------- A2 - follower - R2 (0.995 R1) ; mirror --> DAC master (256 units)
 sum, ref_div (40k/40k twins) -> preamp -> StrongARM -> SR latch -> level-down -> cmp
 clk, sample, dac[7:0] from sar_ctrl -> kit buffers -> 1.2-to-3.3 V level shifters
```

The analog part runs from avdd (3.0 to 3.6 V, sg13_hv devices) and the controller from dvdd
(1.14 to 1.26 V), over -40 to 85 C.

## Results

The table's figures come from the `signoff run` of the CI run (.ci/run) on a clean clone of the
commit "Design failure note for the trip search at one seed in 200" on 2026-12-25, with 8
logical CPUs; the CI run of the commit "Whole-converter decks keep ngspice's trtol of 1 with
XSPICE devices" printed the same figures. One bench alone runs as `signoff sim signoff/pegsar.toml BENCH --corner C`.

What is extracted: dac_array is drawn (layout/dac_array.tcl), and signoff/pegsar.toml simulates
every bench that holds it on its capacitance extraction: levels16, convert, convert400, power,
settle, dnl, the offset bench's parts, cmp_trip, loop and vi_sweep. Every other block is its
schematic (the xschem leaves and the hand-written top), so signoff labels these rows "met on the
schematic". The rows that the specification holds on schematic (linearity, gain, power) thus run
with the array's extracted wiring added. signoff/dac_array.toml judges the array alone: DRC,
LVS and dnl on its resistance extraction. doc/dac_array_layout.png is drawn from the GDS by
`make picture` (doc/dac_array_layout.py).

| Row | Figure | Limit | Result | Run |
|---|---|---|---|---|
| converts_typical | convert.max_error_lsb | 4 LSB | 0 LSB: codes 34, 85, 170, 221 for levels at their designed centres; met | convert, tt, extracted array |
| rate_400k (stretch) | convert400.max_error_lsb | 4 LSB | 0 LSB: the same four codes at 4 MHz; met | convert400, tt, extracted array |
| linearity | levels16.fit_error_lsb | 1.0 LSB | 0 LSB at tt, ss_cold and ff_hot (all 16 codes right); met | levels16, tt / ss_cold / ff_hot, extracted array |
| gain | levels16.gain_error_pct | -2 to +2 % | -0.49 % at each corner (the designed R2/R1); met | levels16, tt / ss_cold / ff_hot, extracted array |
| converts | levels16.max_error_lsb | 10 LSB | 0 LSB at each corner; met | levels16, tt / ss_cold / ff_hot, extracted array |
| offset | offset.offset_mv | -12 to +12 mV | mean -0.41 mV, sigma 1.48 mV, mean - 3 sigma -4.85 mV, mean + 3 sigma +4.03 mV, 20 seeds; met | offset, tt, extracted array in its pedestal part |
| dnl | dnl.dnl_lsb | 0.6 LSB | 0.092, 0.102, 0.084 LSB, worst of 20 seeds; met | dnl, tt / ss_cold / ff_hot, extracted array with resistance (signoff/dac_array.toml); the same to 0.001 LSB on the capacitance extraction (signoff/pegsar.toml) |
| dnl_stretch | dnl.dnl_lsb | 0.4 LSB | as dnl; met | as dnl |
| settling | settle.msb_error_lsb | 0.25 LSB | 0.0195 LSB worst of four steps; met | settle, ss_cold, extracted array |
| power | power.power_mw | 2.4 mW | 1.535 mW; met | power, tt, extracted array |
| loop_signal, loop_reference | loop.pm_*_deg | 55 deg | 80.2 deg or more; met | loop, tt / ss_cold / ff_hot, extracted array |
| startup | startup.bias_ua | 5 uA | 12.3, 8.95, 17.2 uA; met | startup, tt / ss_cold / ff_hot |
| sndr, model_agreement, logic rows | | | not built yet: listed in signoff/pending | |

The project's own rows in signoff/pegsar.toml (design review DR18), in the same run: follower
margin 0.29 V or more, V-to-I error 0.013 LSB or less, level shifter 3.2 ns or less and
switching down to 0.89 V of dvdd, kickback -0.34 to -0.31 mV, comparator right at 2 mV and
resolving in 2.90 ns or less, clocked difference 0.0013 LSB or less, start-up share 0.27% or
less; all met.

make offset200, the offset bench over 200 seeds on the extracted array, ran 199 of them: at
one seed the comparator part found no operating point, so the run gives no figure and is listed
in signoff/pending. Over the 199 samples that ran, the mean is +0.011 mV and the sigma 1.833 mV
(mean - 3 sigma -5.49 mV).

The whole converter at tt, on the schematic array, puts its transition into code 1 at +0.125
LSB and into 128 at +0.625 LSB from the truncating transfer (make transitions, quarter-LSB
steps, recorded before the array was extracted). The designed -0.5% gain alone would put them
at +0.32 and +0.95 LSB. Taken together, the two give the converter's own gain at tt, about
-0.39%, and a common shift of about -0.51 mV, known to about 0.45 mV. The offset bench's parts
at tt without mismatch add up to +0.1 mV, so about 0.6 mV is not explained yet; it is small
against the offset limit and is listed in signoff/pending (design review DR5).

The CI run costs 232.1 CPU minutes (219.2 in the run before it, with the same benches), over
the 180 that a 2-core machine allows inside CI's limit; the ci_time row of signoff/pending says
why. Rows still open, with their reasons, are in
signoff/pending, which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd, vss | supply | 3.0 to 3.6 V, 0 V | analog supply and the one ground |
| dvdd | supply | 1.14 to 1.26 V | controller, shifter inputs, level-down |
| vin | analog in | 0.25 to 1.25 V | input, 1 pF sampling load |
| vref | analog in | 1.0 V | reference, gate load only |
| clk | in | dvdd | 2 MHz conversion clock |
| rst_n, en | in | dvdd | asynchronous reset; en is looked at in state 0 only |
| sdo, sdo_frame | out | dvdd | code MSB first in states 2 to 9, and its frame |
| data[7:0], eoc | out | dvdd | last code, and a one-clock pulse when it updates |

The transfer truncates: code k covers 0.25 V + k LSB to 0.25 V + (k + 1) LSB with
LSB = 1.0 V / 256. R2 is drawn 0.5% below R1, so the nominal gain is -0.5%.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one leaf a block (the netlists are written to build/netlist/ by make) |
| netlist/ | pegsar_analog.spice, the hand-written analog top |
| rtl/, tb/ | sar_ctrl.sv, the real-number model pegsar_model.sv, and their testbenches in Icarus |
| flow/ | sar_ctrl's configuration and constraints for the kit's stock OpenROAD flow |
| benches/ | ngspice decks; benches/common holds the controller hook-up and the converter stimulus |
| tools/ | the command benches (levels16, transitions, offset, sine, logic, flow), the model's parameters from block runs, the DNL, linearity and offset-part measurements, the array's schematic writer and its extraction without dummies, CI's CPU accounting |
| layout/ | dac_array.tcl, the Magic script that draws the DAC unit array |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design review, design failures, datasheet, a picture of the drawn array |
| tests/ | tests of the measurement code and the controller; planted faults in tests/faults |

Every leaf but dac_array is a wired schematic drawn as the circuit. dac_array is a regular
array, so tools/gen_dac_array.py types it out from its site assignment, and the layout script
reads the same site map from it (`--sites`).

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog, xschem, Magic and KLayout, the
IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off
command installed on the machine. signoff judges every row of the specification: its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is listed in signoff/pending.

## Commands

Run the whole converter at typical and print its codes (make typical builds what is missing and
then runs convert at tt on one core, about seven minutes in the last CI run's CPU table, and
prints nothing until it ends):

    make typical

Run the tests (what CI calls after the sign-off; a few seconds):

    make test

CI runs `.ci/run`: it builds the netlists, the controller and the array's layout and extraction
from source, runs `signoff run` on each configuration in signoff/, prints the CPU minutes of
every ngspice run that the sign-off makes (tools/cpu_watch.py), prints signoff/pending, runs
`make test`, and prints the CPU minutes of the whole run.

Recorded runs outside CI: make offset200 (the offset bench over 200 seeds), make transitions,
make converter85us, make crossings, make gain_sweep (the sine on the model with its gain moved
from -2 to +2%), make flow (sar_ctrl alone through the stock flow) and make plots (the
datasheet's curves from a finished sign-off run).
