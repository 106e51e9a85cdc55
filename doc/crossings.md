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

The tables below come from `make crossings` on 2026-12-25, before signoff/pegsar.toml took the
drawn array; make crossings now simulates the benches that hold dac_array on its extraction and
has not been run since. The tables are on the schematic (the xschem leaves
as netlisted by make, with the benches' own wire loads). For each crossing it runs

```
signoff sim benches/crossings.toml startup th vi_sweep loop cmp_resolve cmp_trip shifter dnl steer \
  --corner CROSSING --samples 0 -j 2 --out build/crossings/CROSSING
```

so at most two ngspice runs are active at once. With `--samples 0` the kit's plain corner
sections are loaded and no mismatch section, so the dnl figures show the array's systematic error
only. The whole target took 62.5 CPU minutes (the shell's `times`) and about 35 minutes of wall
time on a shared machine. For comparison with the one failure below, cmp_resolve was also run at
tt, ss_cold and ff_hot from signoff/pegsar.toml (0.5 CPU minutes).

Targets are those of pegsar architecture (Blocks) and of Design review of the architecture plan
(DR7, DR8, DR9 and DR18). Each column is headed by the name that the bench prints.

## Results

Every bench ran at every crossing except cmp_resolve at ss_cold_high, which was mended and run
again alone, and every figure meets its target except the T/H time constant at ss_hot, which
stays open.

### bias (startup)

Both ramps (100 ns and 100 us) gave the same core current and start-up share to four digits.

| Crossing | bias_ua (at least 5) | startup_share_pct (under 1) | Met |
|---|---|---|---|
| ss_hot | 12.47 | 0.135 | yes |
| ff_hot_low | 16.57 | 0.153 | yes |
| ff_cold_low | 11.74 | 0.249 | yes |
| ss_cold_high | 9.44 | 0.430 | yes |
| ss_cold_low_r | 12.32 | 0.143 | yes |
| ff_hot_high_r | 12.32 | 0.376 | yes |

### track_hold (th)

| Crossing | th_tau_ns (under 5) | th_pedestal_mv (under 1) | Met |
|---|---|---|---|
| ss_hot | 5.25 | 0.338 | no, tau 5.25 ns at 1.25 V |
| ff_hot_low | 3.08 | 0.446 | yes |
| ff_cold_low | 2.47 | 0.442 | yes |
| ss_cold_high | 2.57 | 0.392 | yes |
| ss_cold_low_r | 2.90 | 0.426 | yes |
| ff_hot_high_r | 3.22 | 0.301 | yes |

### vi_opamp with vi_stage and vi_resistors (vi_sweep)

follower_margin_v is the least Vds - Vdsat of the follower over the 0.25 to 1.25 V sweep with the
DAC at the balancing code, and follower_margin_1v3_v the same at 1.3 V with code 255.

| Crossing | follower_margin_v (over 0.1) | follower_margin_1v3_v (over 0.1) | gate_at_1v3_v | vi_error_lsb (under 0.1) | Met |
|---|---|---|---|---|---|
| ss_hot | 0.257 | 0.191 | 2.07 | 0.0006 | yes |
| ff_hot_low | 0.310 | 0.244 | 1.99 | 0.0117 | yes |
| ff_cold_low | 0.360 | 0.295 | 2.06 | 0.0079 | yes |
| ss_cold_high | 0.894 | 0.831 | 2.14 | 0.0149 | yes |
| ss_cold_low_r | 0.227 | 0.163 | 2.16 | 0.0023 | yes |
| ff_hot_high_r | 0.989 | 0.924 | 1.96 | 0.0038 | yes |

### vi_opamp with vi_stage and vi_resistors (loop)

The signal loop's figure is the worst of the three input levels (0.25, 0.75 and 1.25 V). Gain
margin has no target here and is given for reference.

| Crossing | pm_signal_deg (at least 55) | pm_reference_deg (at least 55) | Least gain margin, dB | Met |
|---|---|---|---|---|
| ss_hot | 83.8 | 84.2 | 11.7 | yes |
| ff_hot_low | 79.5 | 79.8 | 11.0 | yes |
| ff_cold_low | 76.2 | 76.5 | 10.3 | yes |
| ss_cold_high | 82.3 | 82.6 | 10.7 | yes |
| ss_cold_low_r | 76.7 | 76.9 | 10.6 | yes |
| ff_hot_high_r | 84.2 | 84.7 | 11.3 | yes |

### comparator (cmp_resolve)

The bench strobes -2, +2 and -2 mV (0.5 LSB) and times each decision from the shifted clock.

| Crossing | resolve_right (1) | resolve_ns (under 100) | Met |
|---|---|---|---|
| ss_hot | 1 | 3.96 | yes |
| ff_hot_low | 1 | 3.48 | yes |
| ff_cold_low | 1 | 2.46 | yes |
| ss_cold_high | 1 | 2.31 | yes, after the bench was mended (below) |
| ss_cold_low_r | 1 | 2.87 | yes |
| ff_hot_high_r | 1 | 2.91 | yes |

### comparator (cmp_trip)

The ideal-source search forces both inputs through `$&` substitutions, which round to 10 uV, so
trip_ideal_mv reads as plus or minus 0.005 mV.

| Crossing | trip_real_mv | trip_ideal_mv | kickback_error_mv (within 0.5) | Met |
|---|---|---|---|---|
| ss_hot | -0.226 | -0.005 | -0.221 | yes |
| ff_hot_low | -0.214 | -0.005 | -0.209 | yes |
| ff_cold_low | -0.317 | -0.005 | -0.312 | yes |
| ss_cold_high | -0.397 | -0.005 | -0.392 | yes |
| ss_cold_low_r | -0.237 | +0.005 | -0.242 | yes |
| ff_hot_high_r | -0.425 | -0.005 | -0.420 | yes |

### level_shifter (shifter)

The shifter works when it switches at the crossing's own dvdd. shifter_dvdd_min_v is the lowest
dvdd, in 50 mV steps down from there, at which both outputs still come within 10 % of their rails
after every input edge.

| Crossing | shifter_delay_ns (under 20) | shifter_dvdd_min_v (below the crossing's dvdd) | Met |
|---|---|---|---|
| ss_hot | 4.26 | 0.84 | yes |
| ff_hot_low | 3.33 | 0.69 | yes |
| ff_cold_low | 2.30 | 0.74 | yes |
| ss_cold_high | 2.78 | 0.89 | yes |
| ss_cold_low_r | 2.92 | 0.89 | yes |
| ff_hot_high_r | 2.86 | 0.71 | yes |

### dac_array with dac_steering (dnl and steer)

dnl ran without mismatch, so dnl_lsb holds only the systematic error of the bit currents with sum
at avdd/2. master_ua follows rppd against the designed 50 uA and has no target here.
steer_settle_lsb is held to dac_steering's own target of 0.25 LSB 250 ns after the MSB switches.

| Crossing | dnl_lsb (at most 0.6) | pedestal_error_lsb | master_ua | steer_settle_lsb (under 0.25) | Met |
|---|---|---|---|---|---|
| ss_hot | 0.0003 | -0.038 | 45.2 | 0.0028 | yes |
| ff_hot_low | 0.0003 | -0.042 | 55.2 | 0.0018 | yes |
| ff_cold_low | 0.0001 | -0.048 | 56.3 | 0.0020 | yes |
| ss_cold_high | 0.0018 | -0.042 | 46.1 | 0.0031 | yes |
| ss_cold_low_r | 0.0012 | -0.042 | 56.3 | 0.0018 | yes |
| ff_hot_high_r | 0.0004 | -0.044 | 45.2 | 0.0036 | yes |

## Misses

- **cmp_resolve at ss_cold_high did not run.** The operating point failed from zero at the bias
  and the transient stopped at its first point, so no figure was printed:

  ```
  Warning: source stepping failed
  Note: Transient op started
  Error: Transient op failed, timestep too small
  doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vbn"
  ```

  The same deck ran at tt, ss_cold and ff_hot, and at this crossing the bias started from its
  supply ramp and cmp_trip, which holds the same comparator, bias and clock shifter, decided both
  ways, so the solver and not the circuit was at fault. The bench now starts Newton from the bias
  loop's levels with a 1 TOhm shunt on every node, as cmp_trip does (design failures, "Comparator
  resolve bench found no operating point at slow, -40 C, avdd 3.6 V"). Re-run alone at this
  crossing, `signoff sim benches/crossings.toml cmp_resolve --corner ss_cold_high --samples 0`,
  it decides right in 2.31 ns. The rest of the table is from the run before the mend.
- **th at ss_hot misses 5 ns.** The time constant grows with the level, from 3.29 ns at 0.25 V to
  5.25 ns at 1.25 V:

  ```
  level 1.25 V tau 5.25409E-09 s pedestal 0.000338 V
  th_tau_ns = 5.25409
  ```

  th_tau_ns is the settling of vhold through the bench's 1 kOhm source and the switch into the
  hold cap, which is 1.1 pF at cap wcs, and A1's input. The target is stated for Ron x 1 pF, but
  the bench does not separate the switch from the rest, so the figure is counted as printed. No
  other crossing comes within 1.7 ns of the target. The input tracks for 1 us at 2 MHz, about 190
  such time constants, so conversion is not at risk, but the miss stays listed in signoff/pending
  until the bench separates the switch or the switch is widened.

The follower's worst case (ss_cold_low_r) was the last crossing not run on the present vi_sweep,
whose sum node is held by the real DAC. It leaves 0.163 V of margin at 1.3 V and 0.0023 LSB of
V-to-I error. The loop's phase margin at the crossings spans 76.2 to 84.7 degrees, below the 80
degrees seen at the sign-off corners at ff_cold_low and ss_cold_low_r, but well above 55.
