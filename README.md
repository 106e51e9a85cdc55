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

Figures are from the schematic (xschem leaves with the hand-written top) unless marked. Each
names the bench that made it; all come from the `signoff run` of the CI run on a clean clone on
2026-12-25, and one bench alone runs as `signoff sim signoff/pegsar.toml BENCH --corner C`.
| Row | Figure | Limit | Result | Run (schematic) |
|---|---|---|---|---|
| converts_typical | convert.max_error_lsb | 4 LSB | 1 LSB: codes 34, 84, 169, 220 for 34, 85, 170, 221; met | convert, tt |
| rate_400k (stretch) | convert400.max_error_lsb | 4 LSB | 1 LSB: codes 34, 85, 169, 220; met | convert400, tt |
| linearity | levels16.fit_error_lsb | 1.0 LSB | 0.50, 0.52, 0.50 LSB; met | levels16, tt / ss_cold / ff_hot |
| gain | levels16.gain_error_pct | -2 to +2 % | -0.42, -0.48, -0.42 % (-0.5 % designed); met | levels16, tt / ss_cold / ff_hot |
| converts | levels16.max_error_lsb | 10 LSB | 1 LSB at each corner; met | levels16, tt / ss_cold / ff_hot |
| offset | offset.offset_mv | -12 to +12 mV | mean -0.07 mV, sigma 1.50 mV, mean - 3 sigma -4.56 mV, 20 seeds; met, but see below | offset, tt |
| dnl | dnl.dnl_lsb | 0.6 LSB | 0.154, 0.172, 0.137 LSB, worst of 20 seeds; met on the schematic array | dnl, tt / ss_cold / ff_hot |
| dnl_stretch | dnl.dnl_lsb | 0.4 LSB | as dnl; met on the schematic array | dnl, tt / ss_cold / ff_hot |
| settling | settle.msb_error_lsb | 0.25 LSB | 0.115 LSB falling, 0.004 LSB rising; met on the schematic array | settle, ss_cold |
| power | power.power_mw | 2.4 mW | 1.54 mW (avdd 459 uA, dvdd 0.11 uA, 0.02 mW logic estimate); met | power, tt |
| loop_signal, loop_reference | loop.pm_*_deg | 55 deg | 80.2 deg or more; met | loop, tt / ss_cold / ff_hot |
| startup | startup.bias_ua | 5 uA | 12.3, 8.95, 17.2 uA; met | startup, tt / ss_cold / ff_hot |
| sndr, model_agreement, logic rows | | | not built yet: listed in signoff/pending | |

The whole converter at tt, without mismatch, puts its transition into code 1 at +0.125 LSB and
into 128 at +0.625 LSB from the truncating transfer (make transitions, quarter-LSB steps). The
designed -0.5% gain pivots about zero current and alone puts them at +0.33 and +0.96 LSB, so
the whole converter sits 0.8 to 1.3 mV below that, where the offset bench's parts at tt
without mismatch add up to a shift of only 0.1 mV the same way. That difference of about 1 mV is not explained yet. It is small
against the offset limit and is recorded in the design review (DR5).

The dnl and settling rows of the specification are on the extracted array. The array is drawn
in Magic Tcl (layout/dac_array.tcl, `make layout`), and signoff/dac_array.toml judges its DRC,
LVS and DNL alone, on its resistance extraction. The figures in the table above are still the
schematic array's, and the converter's benches, settling among them, run on the schematic array
until signoff/pegsar.toml takes the layout.

Rows still open, with their reasons, are in signoff/pending, which CI prints.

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
| rtl/, tb/ | sar_ctrl.sv and its self-checking testbench |
| benches/ | ngspice decks; benches/common holds the controller hook-up and the converter stimulus |
| tools/ | levels16, transitions and offset command benches, the DNL, linearity and offset-part measurements, the array's schematic writer, CI's CPU accounting |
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

Run the whole converter at typical and print its codes:

    make typical

Run the tests (what CI calls after the sign-off):

    make test

CI runs `.ci/run`: it builds the netlists and the controller from source, runs
`signoff run` on each configuration in signoff/, prints the CPU minutes of every ngspice run
that the sign-off makes (tools/cpu_watch.py), prints signoff/pending, runs `make test`, and
prints the CPU minutes of the whole run.
