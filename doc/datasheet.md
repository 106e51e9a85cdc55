# pegsar: 8-bit current-mode SAR ADC for IHP SG13G2

pegsar is an 8-bit successive-approximation ADC hard block. It converts 0.25 to 1.25 V at
200 kS/s without trim, and we use it to digitise the RSSI detector and the baseband DC levels of
a radio's gain-control loop. The block compares currents. The held input is forced across a
20 kOhm rppd by an op-amp and an NMOS follower, and a replica of that V-to-I converter on the
1.0 V reference sets the unit current of a binary NMOS current DAC. Full scale is therefore the
reference times a resistor ratio. The two
currents meet at a resistor-loaded summing node, and a preamplifier and StrongARM comparator
decide the sign. The on-block controller runs one conversion in ten clocks of 2 MHz and shifts the
code out MSB first.

- 8 bits, truncating transfer, 0.25 to 1.25 V input, 1.0 V reference (gate load only)
- 200 kS/s at a 2 MHz clock; converts at 4 MHz as well (400 kS/s, stretch) for a level held over the conversion before
- avdd 3.0 to 3.6 V for the analog part, dvdd 1.14 to 1.26 V for the controller, -40 to 85 C
- about 1.7 mW at typical
- serial MSB-first output with a frame, and the parallel code with an end-of-conversion pulse

## Block diagram

```
 vin -Rs- track_hold - vhold - A1 - follower - R1 (20k) ; mirror --> sum <-- DAC (64 + code units)
 vref -Rs-------------------- A2 - follower - R2 (0.995 R1) ; mirror --> DAC master (256 units)
 sum, ref_div (40k/40k twins) -> preamp -> StrongARM -> SR latch -> level-down -> cmp
 clk, sample, dac[7:0] from sar_ctrl -> kit buffers -> 1.2-to-3.3 V level shifters
```

The pedestal of 64 units stands for the 0.25 V bottom of the range. R2 is drawn 0.5% below R1, so
the nominal gain is -0.5% and the top of a full-scale sine stays inside the code range: on the
model no code reads 255. Its bottom, at 0.25 V, falls just below code 0's lower edge in 159 to
193 of 10000 samples, which costs little SNDR (see the electrical characteristics).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd, vss | supply | 3.0 to 3.6 V, 0 V | analog supply and the one ground |
| dvdd | supply | 1.14 to 1.26 V | controller, shifter inputs, level-down |
| vin | analog in | 0.25 to 1.25 V | input, 1 pF sampling load |
| vref | analog in | 1.0 V | reference, gate load only |
| clk | in | dvdd | 2 MHz conversion clock |
| rst_n | in | dvdd | asynchronous reset, active low |
| en | in | dvdd | starts conversions; looked at in state 0 only |
| sdo, sdo_frame | out | dvdd | code MSB first, and its frame |
| data[7:0] | out | dvdd | last code |
| eoc | out | dvdd | one-clock pulse when data updates |

## Transfer

Code k covers 0.25 V + k LSB to 0.25 V + (k + 1) LSB, with LSB = 1.0 V / 256 = 3.906 mV at the
nominal gain of one. With the designed gain of -0.5%, the transition into code k lies at
(64 + k) (R1/R2) / 256 V and the centre of code k at (64 + k + 1/2) (R1/R2) / 256 V. Inputs below
the first transition read 0 and inputs above the last read 255.

## Conversion and serial timing

A conversion takes ten clocks. The controller leaves state 0 at a rising edge of clk while en is
high, and sample falls at that edge, so the input is held there. The DAC takes each trial on a
rising edge, the summing node settles while clk is high, and the comparator decides on the
falling edge. The controller registers the decision at the next rising edge.

```
 clk        _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
 state       0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 0 | 1
 sample     ‾‾‾|___________________________________|‾‾‾‾‾‾‾|___
 sdo_frame  ___|___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___|___
 sdo               | b7| b6| b5| b4| b3| b2| b1| b0|
 data       ==old=====================================|=new=====
 eoc        ___________________________________|‾‾‾|_________
```

| Quantity | Value |
|---|---|
| clock | 2 MHz (500 ns); 4 MHz as a stretch, see Electrical characteristics |
| conversion | 10 clocks, 5 us at 2 MHz |
| tracking | states 9 and 0, two clocks (1 us at 2 MHz) |
| input held | rising edge of clk out of state 0 |
| sdo | bit 7 from the edge into state 2 to bit 0 from the edge into state 9, one clock each |
| data and eoc | updated at the edge into state 9; eoc high for that clock |
| en | looked at in state 0 only; a started conversion always finishes |

The controller's outputs change on the rising edge of clk. A host takes sdo and data on the next
rising edge. sar_ctrl closes timing in the kit's stock OpenROAD flow at the slow and fast Liberty
corners with a 5% derate (see the characteristics below).

## Electrical characteristics

The figures come from the CI run on a clean clone of the commit "cmp_trip and cmp_offset_leaf
step at 5 ns again; make matching200 runs each drawn leaf's matching row over 200 seeds" (1469b61;
.ci/run,
8 logical CPUs), except where a row names another run. The three corners are tt (typical MOS,
avdd 3.3 V, dvdd 1.2 V, 27 C), ss_cold (slow MOS, 3.0 V, 1.14 V, -40 C, worst-case resistors and
capacitors) and ff_hot (fast MOS, 3.6 V, 1.26 V, 85 C, best-case passives). Min and max are over
the corners, and typ is tt. "Drawn leaves" means every analog leaf from Magic's extraction of its
layout (the kit's buffers are its own netlists, and the routes between the leaves are the top's
estimated wire loads); "model" means the real-number model with its parameters from block runs
at the same corner. A stretch row gates nothing and is marked as such.

| Parameter | Conditions | Min | Typ | Max | Unit | Run | From |
|---|---|---|---|---|---|---|---|
| Resolution | | | 8 | | bit | | design |
| Input range | | 0.25 | | 1.25 | V | | design |
| Conversion rate | clk 2 MHz | | 200 | | kS/s | convert | drawn leaves |
| Code error at codes 34, 85, 170, 221 | tt, 2 MHz | | 0 | | LSB | convert | drawn leaves |
| Code error at the same codes | clk 4 MHz (stretch), each level held over the conversion before | 0 | 0 | 2 | LSB | convert400 | drawn leaves |
| Code error, 16 levels | at the code centres that the model predicts | 0 | 0 | 0 | LSB | levels16 | drawn leaves |
| Fit error, 16 levels | | 0.0001 | 0.0002 | 0.0003 | LSB | levels16 | drawn leaves |
| Gain error | fitted to the 16 levels | -0.427 | -0.425 | -0.422 | % | levels16 | drawn leaves |
| Gain error with mismatch | tt, 20 seeds: mean - 3 sigma, mean, mean + 3 sigma | -1.71 | -0.46 | +0.79 | % | offset (its gain parts) | block parts, drawn leaves |
| Gain error with mismatch | tt, 200 seeds: mean - 3 sigma, mean, mean + 3 sigma | -1.64 | -0.47 | +0.71 | % | make offset200 (1469b61) | block parts, drawn leaves |
| INL at the transitions | tt, 11 codes, 1/16 and 1/8 LSB steps | -0.109 | | +0.027 | LSB | make transitions (899e4a9) | drawn leaves |
| DNL | worst of 20 mismatch seeds | 0.083 | 0.092 | 0.102 | LSB | dnl (signoff/dac_array.toml) | drawn array with resistance |
| DNL | worst of 20 mismatch seeds | 0.154 | 0.173 | 0.193 | LSB | dnl (signoff/pegsar.toml) | drawn array, capacitance |
| DNL | worst of 200 mismatch seeds | 0.198 | 0.218 | 0.244 | LSB | make dnl200 (5cb4109) | drawn array with resistance |
| Offset | tt, 20 mismatch seeds: mean - 3 sigma, mean, mean + 3 sigma | -4.93 | +0.08 | +5.09 | mV | offset | block parts, drawn leaves |
| Offset sigma | tt, 20 mismatch seeds | | 1.67 | | mV | offset | as above |
| Offset | tt, 200 mismatch seeds: mean - 3 sigma, mean, mean + 3 sigma | -5.23 | -0.26 | +4.71 | mV | make offset200 (1469b61) | block parts, drawn leaves |
| Offset sigma | tt, 200 mismatch seeds | | 1.66 | | mV | make offset200 (1469b61) | as above |
| Offset without mismatch | tt, transitions into 1 and 128 | | -0.133 | | mV | make transitions (899e4a9) | drawn leaves |
| Input-referred noise | .noise estimate of the summing node and preamplifier | 264 | 281 | 291 | uV rms | sine (its sum_noise run) | drawn leaves |
| Hold capacitor kT/C | 1 pF, at the corner's temperature | 57 | 64 | 70 | uV rms | sine | model |
| SNDR | 0.98 kHz, 0.25 to 1.25 V sine, 10000 samples | 49.48 | 49.52 | 49.56 | dB | sine | model |
| SNDR with mismatch | the same sine with each of 20 seeds' own offset and gain, tt: worst, mean, best | 46.45 | 48.70 | 49.60 | dB | offset (its model sine) | model |
| SNDR with mismatch at -1 dBFS | the same 20 seeds | 48.39 | 48.59 | 48.77 | dB | offset (its model sine) | model |
| SNDR with mismatch | the same sine, 200 seeds, tt: worst, mean, best | 44.19 | 48.74 | 49.73 | dB | make offset200 (1469b61) | model |
| SNDR with mismatch at -1 dBFS | the same 200 seeds | 48.35 | 48.59 | 48.80 | dB | make offset200 (1469b61) | model |
| Model against transistors | 16 levels | 0 | 0 | 0 | LSB | levels16 | model and drawn leaves |
| MSB settling error at 250 ns | ss_cold, worst of four steps | | | 0.0064 | LSB | settle | drawn leaves |
| MSB settling error at 125 ns | ss_cold, worst of four steps (stretch, 0.25 LSB not met) | | | 0.637 | LSB | settle | drawn leaves |
| Largest excursion after an MSB step | ss_cold, from settle's steps | | | 1.41 | LSB | settle | drawn leaves |
| Steering charge of the MSB pair | during a change, both ways | 2.73 | 2.98 | 3.77 | fC | steer_leaf (signoff/dac_steering.toml) | drawn steering |
| T/H time constant | 0.25 to 1.25 V, 1 kOhm source | 2.49 | 2.74 | 2.84 | ns | th (signoff/track_hold.toml) | drawn T/H |
| T/H pedestal | 10 kOhm source | 0.284 | 0.363 | 0.475 | mV | th (signoff/track_hold.toml) | drawn T/H |
| T/H pedestal | 1 kOhm source | 0.473 | 0.575 | 0.719 | mV | th (signoff/track_hold.toml) | drawn T/H |
| Comparator decision time | 2 mV overdrive | 4.65 | 4.77 | 4.99 | ns | cmp_resolve | drawn comparator |
| Comparator trip shift from its networks | | -0.047 | -0.031 | -0.008 | mV | cmp_trip | drawn leaves, fingers gathered |
| V-to-I error against its line | 0.25 to 1.25 V | 0.0009 | 0.0015 | 0.0024 | LSB | vi_sweep | drawn leaves |
| Signal mirror margin, least Vds - Vdsat | 0.25 to 1.25 V | 0.021 | 0.105 | 0.105 | V | vi_sweep | drawn leaves |
| V-to-I loop phase margin | both loops, worst case | 77.7 | 79.0 | 79.0 | deg | loop | drawn leaves |
| Level shifter delay | avdd 3.0 and 3.6 V, 0.2 pF | 4.97 | 4.99 | 5.08 | ns | shifter_delay (signoff/level_shifter.toml) | drawn shifter |
| Bias core current | after start-up | 8.95 | 12.33 | 17.22 | uA | bias_core (signoff/bias.toml) | drawn bias |
| Power | tt, 200 kS/s | | 1.698 | | mW | power | drawn leaves |
| Controller setup slack | slow and fast Liberty, 5% derate, 250 ns period | | 9.49 | | ns | flow | routed sar_ctrl |
| Controller hold slack | same | | 0.111 | | ns | flow | routed sar_ctrl |
| Controller route violations | | | 0 | | | flow | routed sar_ctrl |

At 4 MHz the two tracking clocks are too short for a large step between conversions, and a
conversion right after such a step was seen to read one code low at tt.

Power is specified at typical only, and the bench runs it there. The loop and shifter rows list
the worst of each corner's cases. The noise row is an estimate: ngspice has no periodic noise
analysis, so sum_noise runs a .noise of the whole summing node with the comparator held in
reset. It holds the signal V-to-I with A1 and R1, the DAC at code 128 with its master line and
steering, sum_load and the preamplifier, referred to the input through the node's gain. The hold
capacitor's kT/C is the other term. The model adds both at every corner, and the sine bench
prints them as model_noise (at sum) and model_ktc.

With every one of the 16 codes right, the fitted gain is that of the levels' placement, which is
the model's own prediction. The gain row therefore shows the converter within half an LSB of the
model at each level, not a finer measure of its gain. The INL and the offset without mismatch
come from the converter's own transitions (Linearity at the transitions, below). The gain with
mismatch is composed at each seed of the offset bench from the signal V-to-I's slope over the
DAC's average step, and its parts' sigmas are 0.139% (R1/R2), 0.280% (signal mirror), 0.117% (A2's offset), 0.339% (reference mirror), 0.031% (array against its master). Over the 20 seeds at full scale the worst, seed 3, reads 46.45 dB: its offset of
+3.48 mV and gain of -0.84% put 485 of the sine's 10000 samples below the first transition, as
design review DR1 describes. At -1 dBFS no seed clips.

make offset200 on 1469b61 ran the offset bench over 200 seeds at tt on the drawn leaves
(tools/offset_parts.py). The offset reads mean -0.26 mV and sigma 1.66 mV, and mean - 3 sigma
and mean + 3 sigma are -5.23 and +4.71 mV, against the 12 mV limit. The parts' sigmas are
1.138 mV (the signal V-to-I's intercept), 1.125 mV (the comparator with its networks), 0.391 mV
(the divider), 0.062 mV (the T/H pedestal) and 0.163 mV (the pedestal's units); their RSS is
1.656 mV. CI's draw of 20 reads the comparator part's sigma at 0.976 mV, lower than the 200
seeds do. The gain with mismatch reads mean -0.47% and sigma 0.39%, and mean - 3 sigma and
mean + 3 sigma are -1.64 and +0.71%. The sine at -1 dBFS reads 48.35 dB or more over the 200
seeds. At full scale, 3 of the 200 read below 46 dB: 44.19 dB (seed 78), 44.90 and 45.33 dB.
Their gains of +0.44 to +0.62% with negative offsets clip the sine at code 255 (signoff/pending,
sine_mismatch_200).

## Power

At tt, converting a full-scale input at 200 kS/s, the block draws 1.698 mW from both supplies,
averaged over two conversions (power bench, drawn leaves, in the CI run named above). The
controller's own logic is not simulated with the transistors, so the bench adds 0.02 mW for it
as an estimate. The bench does not split the avdd current among the blocks. The steering's
driver rail, four copies of the vbp current, is part of it.

## Typical performance

![Transfer and error of the 16 levels](datasheet_levels16.png)

The 16 whole-converter levels at the three sign-off corners, each placed at the code centre that
the corner's model predicts, and drawn at its code's designed centre (levels16, transistors with the drawn leaves' extractions, in the CI run named above).

![DNL and INL](datasheet_dnl_inl.png)

DNL and INL computed from the bit currents of the extracted array, resistance included, at tt
with mismatch seed 1 (dnl in signoff/dac_array.toml, in the same run).

![Spectrum of the sine on the model](datasheet_sine_spectrum.png)

Spectrum of the 0.98 kHz full-scale sine, 10000 samples at 200 kS/s, on the real-number model
with its tt parameters from block runs (sine, in the same run).

## DNL over 200 seeds

CI's dnl row draws 20 mismatch seeds at every corner, and one such draw can be lucky. make dnl200
runs the same bench on the drawn array's resistance extraction (signoff/dac_array.toml) over 200
seeds at every corner. It was run on the commit "track_hold and dac_steering drawn, each with
its own configuration" (5cb4109), whose array and steering are those of the CI run named above,
and took 194 CPU minutes on two workers beside other runs. The CI run's dnl bench only adds a
start for Newton at the steering's nodes, which gave the same currents to the last digit.

| Corner | Mean | Sigma | Median | 90% | 99% | Worst of 200 | Worst of each draw of 20, least to greatest |
|---|---|---|---|---|---|---|---|
| tt | 0.074 | 0.040 | 0.065 | 0.125 | 0.198 | 0.218 | 0.092 to 0.218 |
| ss_cold | 0.082 | 0.044 | 0.073 | 0.142 | 0.220 | 0.244 | 0.102 to 0.244 |
| ff_hot | 0.067 | 0.036 | 0.058 | 0.110 | 0.178 | 0.198 | 0.083 to 0.198 |

DNL in LSB, the worst code of each seed. The worst of 200 seeds, 0.244 LSB at ss_cold, stays
below the 0.4 LSB stretch limit, and a user should expect a part's worst DNL near 0.08 LSB and
under 0.14 LSB for nine parts in ten. The first draw of 20 (seeds 1 to 20) is CI's own, and it
is the luckiest of the ten.

![Worst DNL of each of 200 seeds](datasheet_dnl200.png)

## Linearity at the transitions

The 16 levels sit at the code centres that the model predicts, so they show the converter within
half an LSB of the model and no finer. make transitions searches the converter's own transitions
on transistors, with every leaf drawn and extracted, at tt: in steps of 1/16 LSB at the
transitions into codes 1 and 128, and of 1/8 LSB at nine more codes across the range
(32, 63, 64, 96, 127, 160, 192, 224 and 255). Each staircase spans one LSB about the transition
that the model predicts, with its parameters from block runs at tt. The run was made on the
commit "vi_sweep sets its levels as PWL waves before the run" (899e4a9) and took 57.2 CPU minutes.

![INL at the converter's transitions](datasheet_transitions_inl.png)

The INL is taken against the line through the transitions into 1 and 255, in LSB of that line
(3.923 mV). Each transition is located to half a step, so to 1/32 LSB at codes 1 and 128 and to
1/16 LSB elsewhere.

| Code | 1 | 32 | 63 | 64 | 96 | 127 | 128 | 160 | 192 | 224 | 255 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INL, transistors, LSB | 0 | +0.027 | +0.024 | +0.023 | +0.019 | -0.109 | -0.016 | +0.012 | +0.007 | +0.003 | 0 |
| INL, model, LSB | 0 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0 |

Every transition but the MSB's carry lies within the search's resolution of the line. Code 127
is 1.098 LSB wide on transistors against 1.004 LSB on the model, so the carry from 127 to 128
holds a DNL of about +0.1 LSB that the model's static bit weights do not show. The converter's
transitions lie 0.156 LSB (codes 1 and 128) to 0.1875 LSB (the others) above the model's, the
same at every code but 127, which is an offset and not a gain: the two transitions into 1 and
128 give an offset of -0.133 mV and a gain of -0.070% on transistors against -0.743 mV and
-0.070% on the model.

That offset difference of 0.61 mV (plus or minus 0.12 mV) is the T/H's pedestal, which the model
leaves out and the offset bench's parts hold. th's 1 kOhm run at tt in signoff/pegsar.toml
(`signoff sim signoff/pegsar.toml th --corner tt`, the drawn T/H) holds the input 0.571 mV low
at 0.25 V and 0.698 mV low at 1.25 V. Extrapolated to zero input, as the offset bench takes it,
that is 0.539 mV, and it raises every transition by as much. sum_load's divider without mismatch
adds 0.000 mV (its DC operating point on the extraction). The 0.07 mV left lies within the
staircases' resolution. The model's parameters therefore agree with the transistors once the
pedestal is counted, and the model alone reads the offset 0.14 LSB low.

## Track and hold

The switch is a CMOS pair, NMOS 3 um and PMOS 2 um wide (each as two devices) and 0.45 um
long, with half-size dummies on the hold side. Two local inverters on sample drive the dummies,
so that they turn on just after the switch opens. A 1 pF cap_cmim holds vhold, and another sits
on vin. Its own configuration (signoff/track_hold.toml) holds the time constant from a
1 kOhm source and the pedestal from a 10 kOhm source, an RSSI detector's output, at every corner
on the drawn and extracted cell. make th_sources runs the same bench with 20, 50 and 100 kOhm
sources. Each figure is the worst over five levels from 0.25 to 1.25 V, 50 ns into the hold,
after 0.7 us of tracking a 20 mV step.

| Source | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| 1 kOhm | 0.575 | 0.473 | 0.719 | th (signoff/track_hold.toml), CI run |
| 10 kOhm | 0.363 | 0.284 | 0.475 | th (signoff/track_hold.toml), CI run |
| 20 kOhm | 0.346 | 0.268 | 0.456 | make th_sources |
| 50 kOhm | 0.354 | 0.296 | 0.456 | make th_sources |
| 100 kOhm | 1.645 | 1.970 | 1.296 | make th_sources |

Pedestal in mV. make th_sources ran on the commit "The offset bench takes the T/H pedestal
from th's 1 kOhm run alone" (bcecf8e). More of the switch's channel charge goes to the hold cap
as the source impedance rises, but the dummies take most of it at 10 kOhm and above. At
100 kOhm the input no longer settles in the bench's 0.7 us of tracking (0.94 to 1.81 mV left
before the hold), so that figure is mostly tracking error. The largest source that the block
accepts is 10 kOhm, the figure that the T/H's own row holds at every corner. A source of up to
50 kOhm stayed within 1 mV in the recorded sweep, for inputs that move no more than the bench's
20 mV between conversions.

## Layout

Every analog leaf is drawn, each by a short Magic script under layout/ with the kit's device
generators and hand-placed wires. Each has a configuration of its own that checks the kit's DRC,
matches the layout against the schematic and holds the leaf's own row at every corner on its
extraction: a matching row over 20 mismatch seeds for the six matching leaves, a functional row
for the other four. The sizes are the bounding boxes of the drawn cells' GDS.

| Leaf | Size, um | Area, um2 | In the block | What the floorplan holds |
|---|---|---|---|---|
| dac_array | 432.5 x 403.9 | 174,695 | 1 | 575 units in a common-centroid core with the master interleaved, 244 dummies, equal source and ground straps for every bit |
| dac_steering | 427.8 x 87.8 | 37,548 | 1 | each bit's cascode and steering pair in the bit order of the array's drain tracks, the cross-coupled NAND drivers beside them, the driver rail and its 1.35 pF cap_cmim |
| sum_load | 268.2 x 128.1 | 34,360 | 1 | the sum divider and its ref_div twin in eight segments a resistor, interleaved, dummies at the ends, the twin's capacitors beside it |
| comparator | 105.5 x 145.4 | 15,338 | 1 | the preamplifier pair as a cross-quad with its loads interleaved, the StrongARM mirrored about one net bus, the SR latch and level-down beside it |
| vi_stage | 153.4 x 44.2 | 6,777 | 2 | mirror and cascodes in common-centroid rows with dummies, the follower in its isolbox |
| vi_opamp | 90.3 x 62.1 | 5,607 | 2 | the input pair as a cross-quad with dummies, the NMOS mirror interleaved, the Miller capacitor and zero resistor |
| bias | 135.5 x 69.0 | 9,352 | 1 | the beta multiplier's pair and its rppd, the start-up branch, the mirror outputs for the op-amps, the comparator and vcasp |
| vi_resistors | 41.3 x 60.8 | 2,509 | 1 | R1 and R2 as eight bodies in one row, ABBA BAAB, a dummy at each end, one current direction, links of equal length |
| track_hold | 76.0 x 27.0 | 2,052 | 1 | the CMOS switch with its half-size dummies symmetric about vhold, the 1 pF hold cap and the 1 pF input cap beside them, both phases reaching switch and dummies in the same order |
| level_shifter | 15.0 x 60.2 | 905 | 10 | one cell, placed ten times in the top |

With each leaf counted as often as the block holds it, the leaves cover 309,700 um2, and the
eleven kit buffers about 120 um2 more. The top is not drawn yet. Stacked as the plan places them
(the array at the bottom, the steering along its drain edge, sum_load and the comparator above
it, the two V-to-I converters mirror-wise about vi_resistors with the T/H and the bias beside
them, and the shifter and buffer row on its own dvdd rail at the digital edge), the leaves take
a column about 450 um wide and 870 um high with the routing channels between the rows. With a
20 um avdd and vss ring on every side we estimate the block at about 0.49 mm x 0.91 mm, or
0.45 mm2, with the leaves filling about 70% of it. That estimate stands until the top is drawn.

The pictures below are made by doc/layout_picture.py (make pictures) from each leaf's GDS.

![dac_array](layout_dac_array.png)
![dac_steering](layout_dac_steering.png)
![sum_load](layout_sum_load.png)
![comparator](layout_comparator.png)
![vi_stage](layout_vi_stage.png)
![vi_opamp](layout_vi_opamp.png)
![bias](layout_bias.png)
![vi_resistors](layout_vi_resistors.png)
![track_hold](layout_track_hold.png)
![level_shifter](layout_level_shifter.png)

## Matching over 200 seeds

CI holds each matching row over one draw of 20 seeds. make matching200 on 1469b61 ran the same
rows over 200 seeds at every corner on the extracted leaves (tools/matching_spread.py). The
table gives the sigma over all 200 seeds beside CI's draw (seeds 1 to 20). It also gives the
range of the sigma over the ten draws of 20 seeds, which is what one CI run can see. The array's
DNL over 200 seeds is in Electrical characteristics (make dnl200).

| Leaf, row | Corner | Sigma, 200 seeds | CI's 20 | Ten draws of 20 | Limit | Share |
|---|---|---|---|---|---|---|
| vi_resistors, R1/R2 | tt | 0.133 % | 0.123 | 0.107 to 0.176 | 0.2 | 0.149 |
| vi_resistors, R1/R2 | ss_cold | 0.133 % | 0.123 | 0.107 to 0.177 | 0.2 | 0.149 |
| vi_resistors, R1/R2 | ff_hot | 0.133 % | 0.123 | 0.107 to 0.176 | 0.2 | 0.149 |
| sum_load, divider | tt | 0.402 mV | 0.310 | 0.277 to 0.490 | 0.65 | 0.5 at 3.3 V |
| sum_load, divider | ss_cold | 0.365 mV | 0.282 | 0.252 to 0.445 | 0.65 | 0.5 at 3.3 V |
| sum_load, divider | ff_hot | 0.439 mV | 0.338 | 0.302 to 0.534 | 0.65 | 0.5 at 3.3 V |
| vi_opamp, offset | tt | 0.968 mV | 1.186 | 0.724 to 1.270 | 2.1 | 1.6 |
| vi_opamp, offset | ss_cold | 0.935 mV | 1.141 | 0.701 to 1.224 | 2.1 | 1.6 |
| vi_opamp, offset | ff_hot | 0.989 mV | 1.215 | 0.743 to 1.300 | 2.1 | 1.6 |
| vi_stage, mirror intercept | tt | 0.659 mV | 0.690 | 0.520 to 0.806 | 0.9 | 0.7 |
| vi_stage, mirror intercept | ss_cold | 0.826 mV | 0.863 | 0.652 to 1.011 | 0.9 | 0.7 |
| vi_stage, mirror intercept | ff_hot | 0.555 mV | 0.581 | 0.437 to 0.678 | 0.9 | 0.7 |
| comparator, trip | tt | 1.021 mV | 1.357 | 0.721 to 1.357 | 2.1 | 1.6 |
| comparator, trip | ss_cold | 1.000 mV | 1.339 | 0.687 to 1.339 | 2.1 | 1.6 |
| comparator, trip | ff_hot | 1.035 mV | 1.365 | 0.753 to 1.365 | 2.1 | 1.6 |

Every leaf is within its share over 200 seeds except vi_stage at ss_cold. Its intercept is over its share of
the offset budget in the 200 seeds at ss_cold, and two of its ten draws of 20 there fail the
row's 0.9 mV limit. CI's draw passes. For the comparator, CI's draw is the largest of the ten,
and the op-amp's is near the top. The plan's resizing
of the mirror is not drawn yet (signoff/pending, DR41; design review DR41).

## Open items

These rows stand in signoff/pending, which CI prints:

- own_rule_check: the specification asks for a script of our own that measures two of the kit's rules (LU.b and the wide-line spacing); signoff's drc runs the kit's KLayout decks, which hold both rules, and the project writes no check that signoff makes, so the array is drawn so that both hold by construction and no such script is written
- pegsar:spec:mirror_margin: vi_sweep on the drawn mirror reads a least margin of 0.021 V at ff_hot, 0.062 V at ss_cold and 0.105 V at tt (the last CI run, as README names it), against 0.1 V; every device stays saturated. A fixed vcasp cannot keep all four mirror devices 0.1 V out of triode over the 5 to 1 current range at ff_hot, where the diode-side cascode needs Vsd(MA) under about 0.42 V at 0.25 V of input and MA needs over about 0.36 V at 1.25 V, while Vsd(MA) itself moves about 0.07 V with the current. Three recorded attempts on the schematic (design failures, "Signal mirror cascode window") brought it from -0.181 V at ff_hot to the landed mirror W 192 um L 2 um, cascode W 480 um L 1 um and vcasp diode W 8 um; a cascode bias that follows the signal current is the fix left
- vi_stage:lvs: tool: signoff 1.6c stops the LVS of vi_stage at "XDW uses isolbox, which is neither a defined subcircuit nor a device of the kit", and the kit's KLayout deck that it falls back on for the isolbox leaves the isolbox's I terminal on a net of its own, never avdd; what stands in is the project's own extraction (layout/vi_stage.tcl writes Magic's devices and capacitance with the isolbox as the schematic has it), which signoff's pex check matches against the schematic device by device, and the cell's DRC, which passes
- pegsar10: the ten-bit version with a segmented unary MSB array, which the specification names as later work, is not built yet: no dac_array10, dac_steering10, ten-bit controller, pegsar10_analog or signoff/pegsar10.toml
- pegsar_analog_drawn: the analog top is still the hand-written netlist/pegsar_analog.spice with estimated wire loads (cw_*) between its drawn leaves; its layout, GDS and LEF are not drawn yet, so no row is judged on the wires between the blocks
- settling_400k: stretch row settling_400k, missed: settle at ss_cold reads 0.637 LSB 125 ns after the MSB switches (the worst of its four steps, 0.227 LSB at the best), against 0.25 LSB, in the CI run that README names; 250 ns after, it reads 0.0064 LSB. The strobe at 4 MHz leaves about 105 ns after the shifters and drivers, about six of the summing node's time constants at ss_cold by the plan's estimate (pegsar architecture, Modes), and a 128 LSB step needs 6.2 of them to reach 0.25 LSB on one pole, before the comparator's precharge bump; the steering's update kick is cured (design review DR30), and the driver rail's recovery was sped up (design failures, "dac_steering: the driver rail's slow recovery showed at 125 ns"). The mend left, a smaller summing load, raises R1 over the load and the comparator's share of the offset, which design review DR34 forbids for a stretch row, so the row stays printed as unmet
- DR37: design review DR37: the signal mirror's window at both binding cases (MA at full scale, MAC at 12.5 uA) at every corner is not drawn yet: the plan's MA and MB about twice as wide, with vcasp re-centred, are not drawn, and mirror_margin stays listed above
- DR38: design review DR38: pegsar10's SNDR row at -0.5 dBFS and its full-scale stretch row belong to pegsar10, which is not built yet
- DR39: design review DR39: dac_array10's fractional sources split from one unit within 1.5% of their ratio, and its DNL row over 20 seeds and 200 seeds at every corner, are not built yet
- DR40: design review DR40: the offset bench takes 30.4 CPU minutes in the CI run that README names, not yet the 20 or less that the plan asks before pegsar10 joins CI; pegsar10's warm-up and conversion are not timed, since pegsar10 is not built
- DR41: design review DR41: vi_stage's mirror_intercept over 200 seeds (make matching200 on 1469b61) reads sigma 0.826 mV at ss_cold against its 0.7 mV share and the 0.9 mV limit, and two of ten draws of 20 seeds there read 0.912 and 1.011 mV; CI's draw reads 0.863 mV. The plan's resizing of MA and MB (about twice the W/L and twice the L) is not drawn yet
- sine_mismatch_200: stretch row sine_mismatch_full_scale over 200 seeds (make offset200 on 1469b61): 3 of 200 samples read below 46 dB, 44.19 dB at the worst (sample 78, gain +0.62%, 603 of 10000 samples beyond the code range), 45.33 and 44.90 dB for samples 162 and 157 (gains +0.44 and +0.45%); CI's 20 seeds read 46.45 dB at the worst. A gain above about +0.4% with a negative offset clips the full-scale sine at code 255 (design review DR1, DR36); the -1 dBFS row holds 48.35 dB or more over the same 200 seeds. No mend is drawn: with the gain's sigma of 0.39% and the offset, about 1.5% of parts clip a full-scale sine at one end or the other, as design review DR36 expected, and moving the designed gain trades one end for the other
