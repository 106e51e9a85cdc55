# Block benches at the crossings

The three sign-off corners pair slow MOS with cold, low supplies and high-resistance passives
(ss_cold), and fast MOS with hot, high supplies and low-resistance passives (ff_hot). The
specified ranges allow other pairings, and some blocks meet their hardest case at one of them:
the level shifters at slow and cold with avdd high and dvdd low, and the signal follower at slow
and cold with low rppd. make crossings runs each block's shortest bench once at six such crossings, outside
CI. CI runs every configuration in signoff/, so the crossings are kept in benches/crossings.toml,
which includes signoff/pegsar.toml and adds the corners below.

## Crossings

| Crossing | MOS | avdd | dvdd | Temperature | rppd and MIM | Case |
|---|---|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 1.14 V | 85 C | wcs | slow and hot, low supplies |
| ff_hot_low | ff | 3.0 V | 1.14 V | 85 C | bcs | fast and hot at low supplies |
| ff_cold_low | ff | 3.0 V | 1.14 V | -40 C | bcs | fast and cold at low supplies |
| ss_cold_high | ss | 3.6 V | 1.14 V | -40 C | wcs | the level shifters' hard case (design review DR8) |
| ss_cold_low_r | ss | 3.0 V | 1.14 V | -40 C | bcs | the follower's worst case, about 70 uA at the top of the range (DR7) |
| ff_hot_high_r | ff | 3.6 V | 1.26 V | 85 C | wcs | fast MOS against high rppd and MIM |

No HBT is placed in pegsar, so the hbt setting only follows the passives.

## Runs

The tables below come from `make crossings` on the commit "vi_sweep sets its levels as PWL waves
before the run, since altered DC values stopped it on the isolbox once the steering latch
flipped" (899e4a9), with every analog leaf drawn: each bench simulates Magic's extraction of
every leaf that it holds, and the array without its shorted dummies, as signoff/pegsar.toml
gives them. The routes between the leaves are still the estimated wire loads of
netlist/pegsar_analog.spice. For each crossing the target runs

```
signoff sim benches/crossings.toml startup th vi_sweep loop cmp_resolve cmp_trip shifter dnl steer \
  --corner CROSSING --samples 0 -j 2 --out build/crossings/CROSSING
```

so at most two ngspice runs are active at once. With `--samples 0` the kit's plain corner
sections are loaded and no mismatch section, so the dnl figures show the array's systematic error
only. The whole target took 37.2 CPU minutes (the shell's `times`) and 22.7 minutes of wall time,
beside other runs on the same machine.

Targets are those of pegsar architecture (Blocks) and of Design review of the architecture plan
(DR7, DR8, DR9 and DR18). Each column is headed by the name that the bench prints.

## Results

Every bench ran at every crossing, and every figure meets its target except the signal mirror's
margin, which misses 0.1 V at five of the six crossings, as it does at ss_cold and ff_hot, and
stays listed (below). The T/H's time constant, which read 5.25 ns at ss_hot on the narrower
switch before the leaves were drawn, is 3.81 ns there now.

### bias (startup)

Both ramps (100 ns and 100 us) gave the same core current, and start-up shares within 0.001%.

| Crossing | bias_ua (at least 5) | startup_share_pct (under 1) | Met |
|---|---|---|---|
| ss_hot | 12.46 | 0.135 | yes |
| ff_hot_low | 16.57 | 0.153 | yes |
| ff_cold_low | 11.74 | 0.249 | yes |
| ss_cold_high | 9.44 | 0.430 | yes |
| ss_cold_low_r | 12.32 | 0.143 | yes |
| ff_hot_high_r | 12.32 | 0.376 | yes |

### track_hold (th)

th_tau_ns is the settling from the bench's 1 kOhm source, th_pedestal_1k_mv the worst pedestal with it, and th_pedestal_mv the worst with 10 kOhm, which the T/H's own row holds.

| Crossing | th_tau_ns (under 5) | th_pedestal_1k_mv | th_pedestal_mv (under 1) | Met |
|---|---|---|---|---|
| ss_hot | 3.81 | 0.648 | 0.349 | yes |
| ff_hot_low | 2.78 | 0.880 | 0.470 | yes |
| ff_cold_low | 2.52 | 0.753 | 0.466 | yes |
| ss_cold_high | 2.83 | 0.650 | 0.415 | yes |
| ss_cold_low_r | 2.67 | 0.762 | 0.459 | yes |
| ff_hot_high_r | 3.11 | 0.653 | 0.416 | yes |

### vi_opamp with vi_stage and vi_resistors (vi_sweep)

follower_margin_v is the least Vds - Vdsat of the follower over the 0.25 to 1.25 V sweep with the
DAC at the balancing code, and follower_margin_1v3_v the same at 1.3 V with code 255.
mirror_margin_v is the least Vds - Vdsat of the signal mirror's four devices over the sweep.

| Crossing | follower_margin_v (over 0.1) | follower_margin_1v3_v (over 0.1) | gate_at_1v3_v | vi_error_lsb (under 0.1) | mirror_margin_v (at least 0.1) | Met |
|---|---|---|---|---|---|---|
| ss_hot | 0.722 | 0.665 | 2.07 | 0.0008 | 0.128 | yes |
| ff_hot_low | 0.798 | 0.741 | 1.99 | 0.0008 | 0.027 | no, mirror_margin |
| ff_cold_low | 0.745 | 0.688 | 2.05 | 0.0022 | 0.080 | no, mirror_margin |
| ss_cold_high | 1.260 | 1.205 | 2.13 | 0.0031 | 0.067 | no, mirror_margin |
| ss_cold_low_r | 0.629 | 0.573 | 2.16 | 0.0015 | 0.088 | no, mirror_margin |
| ff_hot_high_r | 1.435 | 1.378 | 1.96 | 0.0014 | 0.066 | no, mirror_margin |

### vi_opamp with vi_stage and vi_resistors (loop)

The signal loop's figure is the worst of the three input levels (0.25, 0.75 and 1.25 V). Gain
margin has no target here and is given for reference.

| Crossing | pm_signal_deg (at least 55) | pm_reference_deg (at least 55) | Least gain margin, dB | Met |
|---|---|---|---|---|
| ss_hot | 81.7 | 82.0 | 12.1 | yes |
| ff_hot_low | 77.0 | 77.3 | 11.3 | yes |
| ff_cold_low | 73.5 | 73.9 | 10.7 | yes |
| ss_cold_high | 79.9 | 80.3 | 11.2 | yes |
| ss_cold_low_r | 73.9 | 74.2 | 10.9 | yes |
| ff_hot_high_r | 82.1 | 82.5 | 11.8 | yes |

### comparator (cmp_resolve)

The bench strobes -2, +2 and -2 mV (0.5 LSB) and times each decision from the shifted clock.

| Crossing | resolve_right (1) | resolve_ns (under 100) | Met |
|---|---|---|---|
| ss_hot | 1 | 6.83 | yes |
| ff_hot_low | 1 | 5.53 | yes |
| ff_cold_low | 1 | 3.92 | yes |
| ss_cold_high | 1 | 4.14 | yes |
| ss_cold_low_r | 1 | 4.95 | yes |
| ff_hot_high_r | 1 | 4.70 | yes |

### comparator (cmp_trip)

The ideal-source search forces both inputs through `$&` substitutions, which round to 10 uV, so
trip_ideal_mv reads to plus or minus 0.005 mV.

| Crossing | trip_real_mv | trip_ideal_mv | kickback_error_mv (within 0.5) | Met |
|---|---|---|---|---|
| ss_hot | -0.661 | -0.645 | -0.016 | yes |
| ff_hot_low | -0.515 | -0.510 | -0.005 | yes |
| ff_cold_low | -0.486 | -0.485 | -0.001 | yes |
| ss_cold_high | -0.773 | -0.695 | -0.078 | yes |
| ss_cold_low_r | -0.522 | -0.515 | -0.007 | yes |
| ff_hot_high_r | -0.884 | -0.795 | -0.089 | yes |

### level_shifter (shifter)

The shifter works when it switches at the crossing's own dvdd. shifter_dvdd_min_v is the lowest
dvdd, in 50 mV steps down from there, at which both outputs still come within 10 % of their rails
after every input edge. The delay is the worse of avdd 3.0 and 3.6 V.

| Crossing | shifter_delay_ns (under 20) | shifter_dvdd_min_v (below the crossing's dvdd) | Met |
|---|---|---|---|
| ss_hot | 7.04 | 0.84 | yes |
| ff_hot_low | 5.33 | 0.69 | yes |
| ff_cold_low | 3.66 | 0.74 | yes |
| ss_cold_high | 4.97 | 0.89 | yes |
| ss_cold_low_r | 4.85 | 0.89 | yes |
| ff_hot_high_r | 5.21 | 0.71 | yes |

### dac_array with dac_steering (dnl and steer)

dnl ran without mismatch, so dnl_lsb holds only the systematic error of the bit currents with sum
at avdd/2. master_ua follows rppd against the designed 50 uA and has no target here.
steer_settle_lsb is held to dac_steering's own target of 0.25 LSB 250 ns after the MSB switches.

| Crossing | dnl_lsb (at most 0.6) | pedestal_error_lsb | master_ua | steer_settle_lsb (under 0.25) | Met |
|---|---|---|---|---|---|
| ss_hot | 0.0004 | -0.038 | 45.2 | 0.0169 | yes |
| ff_hot_low | 0.0006 | -0.042 | 55.2 | 0.0028 | yes |
| ff_cold_low | 0.0005 | -0.048 | 56.3 | 0.0028 | yes |
| ss_cold_high | 0.0005 | -0.043 | 46.1 | 0.0113 | yes |
| ss_cold_low_r | 0.0005 | -0.042 | 56.3 | 0.0046 | yes |
| ff_hot_high_r | 0.0004 | -0.044 | 45.2 | 0.0092 | yes |

## Misses

- **mirror_margin at five crossings.** The least Vds - Vdsat of the signal mirror's four devices
  reads 0.027 V at ff_hot_low, 0.066 V at ff_hot_high_r, 0.067 V at ss_cold_high, 0.080 V at
  ff_cold_low and 0.088 V at ss_cold_low_r against 0.1 V, and 0.128 V at ss_hot. Every device
  stays saturated. The row is the one own row still missed at the sign-off corners (0.021 V at
  ff_hot and 0.062 V at ss_cold), and the plan's mend (a wider and longer mirror pair) belongs to
  the drawing of the top. It stays in signoff/pending.

Before this run, the first `make crossings` on the drawn blocks stopped vi_sweep at ss_hot and
ff_hot_low with "Timestep too small" (design failures, "V-to-I sweep stopped again on the steering
latch"). The tables are from the run after the bench was mended.
