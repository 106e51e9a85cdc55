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
names the bench, under `signoff sim signoff/pegsar.toml BENCH --corner C`, that made it.
RESULTS_TABLE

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
| tools/ | levels16 and offset command benches, the DNL and linearity measurements, schematic writers |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design review, design failures, datasheet |
| tests/ | tests of the measurement code and the controller; planted faults in tests/faults |

The leaves bias, vi_opamp, vi_stage and vi_resistors are typed out by tools/gen_vi_schematics.py
and dac_array by tools/gen_dac_array.py, each from its device list. The other leaves were
written as schematics.

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog, xschem, the IHP SG13G2 PDK under
PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on the
machine. signoff judges every row of the specification: its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is listed in
signoff/pending.

## Commands

Run the whole converter at typical and print its codes:

    make typical

Run the tests (what CI calls after the sign-off):

    make test

CI runs `.ci/run`: it builds the netlists and the controller from source, runs
`signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.
