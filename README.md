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

doc/datasheet.md holds every figure with its run and with what it comes from: the model, the
schematic, or the extracted layout. The table below points into it. Its figures come from the CI
run (.ci/run) on a clean clone of the commit "cmp_trip and cmp_offset_leaf step at 5 ns again;
make matching200 runs each drawn leaf's matching row over 200 seeds" (1469b61), with 8 logical
CPUs. The configurations
of the nine drawn leaves other than vi_stage give SIGNOFF PASS; signoff/pegsar.toml and
signoff/vi_stage.toml give SIGNOFF OPEN, each with one item that stands in signoff/pending
(below). One bench alone runs as `signoff sim signoff/pegsar.toml BENCH --corner C`.

What is extracted: every analog leaf is drawn (layout/): dac_array, dac_steering, sum_load,
comparator, vi_stage, vi_opamp, bias, vi_resistors, track_hold and level_shifter.
signoff/pegsar.toml simulates each of them from Magic's capacitance extraction in every bench
that holds it: the array without its 244 shorted dummies (make extracted, tools/active_array.py),
and vi_stage from the extraction that its own script writes for the isolbox, with each device's
fingers named after it (tools/merge_fingers.py). signoff matches each of these netlists against
the schematic. The analog top itself (netlist/pegsar_analog.spice) is still hand-written, and
the routes between the leaves are its estimated wire loads (cw_*). Each drawn leaf has a
configuration of its own (signoff/CELL.toml) that judges its DRC, LVS and one row at every
corner, with the blocks around it as schematic fixtures: a matching row over 20 seeds for
dac_array, vi_resistors, sum_load, vi_opamp, vi_stage and the comparator, and a functional row
for the others (the T/H's time constant and pedestal, the bias core's current after start-up,
the charge that the MSB's steering pair fails to steer, and the shifter's delay). make
matching200 runs the five matching rows other than the array's over 200 seeds at every corner,
and make dnl200 runs the array's (datasheet, Matching over 200 seeds; DNL over 200 seeds). The model's
rows (sndr, and the model side of model_agreement) run the real-number model
(rtl/pegsar_model.sv) with parameters from block runs at the same corner.

The benches that hold the array and run without mismatch (convert, convert400, power, settle,
levels16, transitions, loop, vi_sweep, cmp_trip, and the model's block runs in levels16 and sine)
take it with each bit's units merged into one device, and vi_stage and dac_steering with their
fingers gathered into their schematic devices (tools/merge_array.py, through tools/merged_deck.py, levels16 and
tools/model_params.py). The array merge is exact there and about four times faster. Gathering the
fingers keeps every current but not every junction capacitance, because the kit computes its own
junction area for a finger or device that Magic left at zero; the kickback row moved by about
0.1 mV with it (design failures). The merge refuses a header with a mismatch section, so dnl, the
offset bench and its gain parts always see every unit and every finger as its own instance.

| Row | Result | Datasheet |
|---|---|---|
| converts_typical, rate_400k | codes 34, 85, 170 and 221 exact at 2 MHz, and at 4 MHz at tt with each level held over the conversion before (stretch); met | Electrical characteristics, code error |
| linearity, gain, converts | all 16 codes right at tt, ss_cold and ff_hot, fit within 0.0003 LSB, gain -0.427 to -0.422%; met | Electrical characteristics, 16 levels; Typical performance |
| offset | mean +0.08 mV, mean - 3 sigma -4.93 mV, mean + 3 sigma +5.09 mV over 20 seeds; met; -5.23 and +4.71 mV over 200 seeds (make offset200) | Electrical characteristics, offset |
| dnl, dnl_stretch | 0.102 LSB worst (resistance extraction), 0.193 LSB (capacitance); met; 0.244 LSB worst of 200 seeds (make dnl200) | Electrical characteristics, DNL; DNL over 200 seeds |
| settling | 0.0064 LSB at ss_cold; met | Electrical characteristics, MSB settling |
| power | 1.698 mW at tt; met | Electrical characteristics, power |
| sndr | 49.48 dB or more at every corner, on the model; met | Electrical characteristics, SNDR; Typical performance |
| model_agreement | model and transistors give the same 16 codes at every corner; met | Electrical characteristics |
| loop_signal, loop_reference, startup | 77.7 deg or more; 8.95 uA or more; met | Electrical characteristics |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs; met | Conversion and serial timing |
| logic_setup, logic_hold, logic_route | 9.49 ns and 0.111 ns of slack at a 250 ns period, 0 violations; met | Electrical characteristics, controller |

The project's own rows are met in the same run but one. gain_mismatch holds the gain error with
mismatch at -1.71% (mean - 3 sigma) and +0.79% (mean + 3 sigma) over the offset bench's 20
seeds. Each drawn leaf's own row is met at every corner (datasheet, Layout): among them the
T/H's time constant (2.84 ns at most, against 5 ns) and pedestal with a 10 kOhm source
(0.475 mV at most, against 1 mV), and the charge that the MSB's steering pair fails to steer
(3.77 fC at most, against 16 fC). The stretch rows for the sine with each sample's own offset
and gain read 48.39 dB or more at -1 dBFS and 46.45 dB at the worst of 20 samples at full
scale. make offset200 on 1469b61 ran the same bench over 200 seeds: offset mean - 3 sigma and
mean + 3 sigma -5.23 and +4.71 mV, gain -1.64 and +0.71%, and the sine 48.35 dB or more at
-1 dBFS. At full scale 3 of the 200 read below 46 dB (44.19 dB at the worst), which stays listed
as sine_mismatch_200. Of the 400 kS/s stretch rows, the four codes at 4 MHz come within 2 LSB at ss_cold and
ff_hot, and the summing node 125 ns after the MSB switches at ss_cold reads 0.637 LSB against
0.25 LSB, which stays listed. mirror_margin, the least Vds - Vdsat of the signal mirror's four
devices, reads 0.021 V at ff_hot against 0.1 V after three recorded attempts, and stands in
signoff/pending with vi_stage's LVS, which signoff cannot run on the isolbox. Rows still open,
with their reasons, are in signoff/pending, which CI prints, and in the datasheet's last section.

That CI run cost 121.4 CPU minutes in all, within the 150 that we allow ourselves so that a
2-core machine finishes inside CI's 120 minutes, and below the 130 that we aim at. The offset
bench (30.4 CPU minutes) and levels16 (26.6) are most of it. The run before the offset bench's
comparator search was cut, on a clean clone of the commit "Datasheet and README limit the 4 MHz
code error to levels held over the conversion before" (09fbb6e) on the same machine, took 178.1
(offset 65.5, levels16 33.3), where the same benches had taken 140.4 on an earlier machine
(design failures, "CI over its CPU ceiling"). The sign-offs of the run on 1469b61 took 927 s
(pegsar), 185 s (dac_array) and 47 s or less each for the nine other drawn leaves, of wall time
on 8 logical CPUs with
nothing else running. .ci/run prints each bench's share.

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
| tools/ | the command benches (levels16, transitions, offset, sine, logic, flow), the model's parameters from block runs, the DNL, linearity and offset-part measurements, the array's schematic writer and its extraction without dummies, the array merge for runs without mismatch and the deck runner that uses it, vi_stage's finger merge, the EXTBlock step for rppd, CI's CPU accounting |
| layout/ | one Magic script a drawn leaf: dac_array, dac_steering, sum_load, comparator, vi_stage, vi_opamp, bias, vi_resistors, track_hold, level_shifter |
| signoff/ | the converter's configuration, one configuration a drawn leaf, the locked limits and the open items |
| doc/ | design review, design failures, datasheet with its curves, a picture of each drawn leaf |
| tests/ | tests of the measurement code and the controller; planted faults in tests/faults |

Every leaf but dac_array is a wired schematic drawn as the circuit. dac_array is a regular
array, so tools/gen_dac_array.py types it out from its site assignment, and the layout script
reads the same site map from it (`--sites`).

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog, xschem, Magic and KLayout, the
IHP SG13G2 PDK under PDK_ROOT, OpenROAD and Yosys with the stock flow (ORFS) under FLOW_HOME,
Python 3 with numpy, pytest, matplotlib (the datasheet's curves) and KLayout's Python module
(the layout scripts add the layers that Magic leaves out), and `signoff`, the sign-off
command installed on the machine. signoff judges every row of the specification: its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is listed in signoff/pending.

## Commands

Run the whole converter at typical and print its codes (make typical builds what is missing and
then runs convert at tt on one core with the merged array, 2.5 CPU minutes in the last CI run's
table, so about three minutes in all, and prints nothing until it ends):

    make typical

Run the tests (what CI calls after the sign-off; a few seconds):

    make test

CI runs `.ci/run`: it builds the netlists, the controller, the drawn leaves' layouts and the
extractions that the converter takes from source, runs `signoff run` on each configuration in signoff/, prints the CPU minutes of
every ngspice run that the sign-off makes (tools/cpu_watch.py), prints signoff/pending, runs
`make test`, and prints the CPU minutes of the whole run.

Recorded runs outside CI: make offset200 (the offset bench over 200 seeds), make transitions
(the converter's own transitions at 11 codes in 1/16 and 1/8 LSB steps), make dnl200 (the drawn
array's DNL over 200 seeds at every corner), make matching200 (the other drawn leaves' matching
rows over 200 seeds at every corner), make th_sources (the T/H's pedestal from 20, 50 and
100 kOhm sources), make converter85us, make crossings, make gain_sweep (the sine on the model
with its gain moved from -2 to +2%), make flow (sar_ctrl alone through the stock flow), make
plots (the datasheet's curves from a finished sign-off run, with the transitions and dnl200 runs)
and make pictures (the layout pictures).

`signoff sim signoff/pegsar.toml node_caps --corner tt` prints the capacitance on sum and on
ref_div, which the twin's capacitors are sized to.
