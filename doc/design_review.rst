Design review
=============

Before any circuit was drawn, the plan was read and its figures were checked by hand
calculation against the requirements alone. Each finding below names the case that fails, how much it matters, what was
changed, and the test or run that now covers it. Rows 11 to 13 came from a second reading of the
plan and the specification. The figures quoted are from the runs named in the last column and
are schematic figures unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A full-scale sine clips at code 255, because the pedestal pivots the transfer about zero
       current and a gain of +0.8% moves the top by 2.6 LSB (43.6 dB instead of 49.8 dB).
     - blocks SNDR
     - R2 is drawn 0.5% below R1 (vi_resistors: 4 x 38.23 um against 4 x 38.42 um), so the
       nominal gain is -0.5%.
     - levels16 gain_error_pct at every corner, and sine (sndr on the model) at every corner.
       make gain_sweep at tt, on the commit "Open items and datasheet name the runs behind the
       crossing, cascode and offset-gap rows", moves the model's V-to-I slope from -2 to +2% in
       0.5% steps about the designed -0.5% gain, with the other parameters from the same tt
       block runs: 46.4, 47.4, 48.4, 49.0, 49.7, 49.4, 45.3, 41.2 and 38.1 dB, with 483, 425,
       357, 275, 159, 233, 553, 745 and 897 of the 10000 samples beyond the code range
       (signoff sim gain_sweep, model). SNDR thus holds 46 dB from -2.5% (the sweep's end) to
       between 0% and +0.5% of total gain. At the designed gain no code reads 255 in the last CI run's sine
       at any corner, so the samples beyond the range all lie at the bottom.
   * - DR2
     - StrongARM kickback on unequal input networks gives a dynamic offset of several mV that
       favours keeping a bit.
     - blocks offset
     - A resistor-loaded NMOS preamplifier sits ahead of the StrongARM, and ref_div is an
       electrical twin of the summing node.
     - cmp_trip: trip point from the real sum and ref_div networks against ideal sources
       (kickback_error_mv), with the real signal V-to-I, DAC, sum_load and clock shifter
       around the comparator, bound by the kickback row at every corner: -0.31 mV at tt,
       -0.311 mV at ss_cold and -0.343 mV at ff_hot (signoff sim cmp_trip at each), and -0.420 mV
       at worst over the crossings. The sum node dips more than ref_div at the strobe, so the
       twin's 0.3 pF does not yet match the real capacitance on sum. The ideal sources are set
       through ngspice's six printed digits, so the ideal trip point moves in 5 uV steps. transitions: codes a quarter LSB apart across the transitions into
       1 and 128, whole converter at tt (make transitions): every step reads the same code or
       the next one up. Codes 1, 128 and 129 hold four steps (0.75 to 1.25 LSB wide) and code 2
       five (1.0 to 1.5 LSB), so no bit is kept or rejected early by the networks' kick.
   * - DR3
     - The offset budget had no margin for a 20-seed estimate and left out the signal mirror.
     - blocks offset
     - sigma budget 2.5 mV with the signal mirror at 0.7 mV. The mirror has 192 um2 devices.
     - offset (20 seeds at tt, CI run of a clean clone on 2026-12-25) composes A1 with the
       signal vi_stage, the comparator on its real neighbours, the divider, the T/H pedestal and
       the pedestal units, each at its own node and added with the bench's signs: mean -0.07 mV,
       sigma 1.50 mV, mean - 3 sigma -4.56 mV and mean + 3 sigma +4.42 mV against 12 mV. Part
       means and sigmas: V-to-I +0.11 and 1.22, comparator -0.25 and 1.40, divider +0.03 and
       0.38, pedestal units -0.25 and 0.16 mV; T/H pedestal at zero input -0.34 mV with a sigma
       of 0.04 mV. The comparator part is cmp_trip's search on the real networks.
   * - DR4
     - One conversion a level leaves up to 0.5 LSB of quantisation in the 16-level fit.
     - erodes linearity
     - Quantisation is carried in the budget. levels16 places its levels at the code centres that
       the same corner's model predicts, from its own block runs, after checking the placement on
       the model with an ideal DAC.
     - levels16 fit_error_lsb and model_ideal_fit_error_lsb (a row of the project's own, at most
       0.1 LSB). At tt (signoff sim levels16 --corner tt, transistors with the array's
       capacitance extraction): ideal-DAC fit 0 LSB, levels up to 1.30 mV from the designed
       centres, all 16 codes right, fit 0.0002 LSB, gain -0.4262%, model error 0. With every
       code right the fitted gain is that of the placement, here the model's.
   * - DR5
     - Levels at 0.25 V + k LSB sit on transitions of the truncating transfer.
     - erodes converts_typical
     - Every bench places its levels at the designed code centres, (64 + k + 1/2) R1/R2 / 256 V
       (DR15).
     - convert and levels16 (levels from tools/measure.py). The transition search (make
       transitions, whole converter at tt, no mismatch, quarter-LSB steps) put the transition
       into 1 at +0.125 LSB and into 128 (0.75 V) at +0.625 LSB from the truncating transfer at
       reltol 1e-4, and at the same places with reltol 1e-3, 10 ns steps and KLU (make transitions
       again at the present settings), with the same codes at every step. The designed gain of -0.5% pivots the transfer about zero
       current, because the pedestal scales with the unit, and alone would put them at +0.32 and
       +0.95 LSB. Taken together, the two transitions at reltol 1e-4 give the converter's own
       gain at tt, about -0.39%, and a common shift of about -0.13 LSB (-0.51 mV). Each
       transition is known to a quarter LSB, which leaves about 0.45 mV (one sigma) on the common
       shift. Against the offset bench's parts at tt without mismatch, which add up to +0.1 mV,
       about 0.6 mV stays unexplained, a gap about as large as that uncertainty. Ruled out: the DC part of the comparator's kick at 2 MHz (settle at ss_cold,
       clocked_input_shift_mv -0.001 and +0.003 mV) and the simulator tolerance (the transition
       search at the present settings). A finer staircase has not been run, and the gap is listed in
       signoff/pending. The first search, before the T/H fix, found +1.125 and +1.375 LSB: the
       real level shifter's skewed phases gave a T/H pedestal of about -3.8 mV that the old th
       bench, driven by ideal complementary pulses, did not show (design failures, "T/H
       pedestal from the shifter's skewed phases").
   * - DR6
     - A clocked comparator on the summing node puts its own kick into the settling window.
     - false failure of settling
     - settle holds the comparator in precharge with its clock input high and keeps ref_div on
       its twin.
     - settle at ss_cold (msb_error_lsb): 0.115 LSB falling and 0.004 LSB rising against 0.25
       LSB (node LSB 3.91 mV). The same steps with the comparator strobing (its shifted clock
       1.9e-12 V in the evaluation half-cycle) move the node 250 ns after the step by 0.0010
       and 0.0013 LSB, so holding it in precharge hides no kick from the node.
   * - DR7
     - Follower body effect at the top of the range needs about 2.6 V of gate drive.
     - erodes linearity at ss_cold
     - The follower sits in an isolated p-well (the kit's isolbox) with its body on its source.
     - vi_sweep at ss_cold, with the real DAC holding sum at the balancing code of each
       point: follower margin 0.29 V and V-to-I error 0.0073 LSB (signoff sim vi_sweep). At slow
       MOS, -40 C, 3.0 V with rppd and MIM bcs (Block benches at the crossings) the same bench
       gives 0.227 V over the range, 0.163 V at 1.3 V and 0.0023 LSB. The follower_margin and
       vi_error rows bind both figures at every corner.
   * - DR8
     - Level shifters can stop at AVDD 3.6 V with DVDD 1.14 V, a pair that no sign-off corner has.
     - converter could stop
     - The shifter is designed at that crossing.
     - shifter at slow, -40 C, 3.6 V, 1.14 V with a DVDD sweep (Block benches at the crossings):
       delay 2.78 ns and still switching down to DVDD 0.89 V. The shifter_delay and shifter_dvdd
       rows run it at every corner at avdd 3.0 and 3.6 V, so ss_cold with 3.6 V is judged in
       CI. The whole converter at ss_cold with avdd 3.6 V and dvdd 1.14 V (signoff
       sim convert --corner ss_cold --at vdd=3.6, levels at the designed centres): codes 34, 85,
       170 and 221, each right.
   * - DR9
     - The bias core at ss_cold sat near the 5 uA start-up floor.
     - erodes start-up and speed
     - The core is sized for 8 uA or more at ss_cold (12.3 uA at tt).
     - startup at every corner, fast and slow ramps: 12.3, 8.95 and 17.2 uA at tt, ss_cold and
       ff_hot, start-up branch 0.27% of the core or less.
   * - DR10
     - The whole-converter runs cost 11 to 35 CPU minutes a corner.
     - CI time
     - levels16 runs its levels in four ngspice processes side by side.
     - CPU minutes of each whole-converter bench, from the CI log of a clean clone of the
       commit that adds failure handling to dnl, vi_offset and vi_sweep (.ci/run, 2026-12-25,
       8 logical CPUs): levels16 59.6, 61.3 and 58.2 at tt, ss_cold and ff_hot (179.0 in all,
       four processes a corner), convert 12.2 and convert400 11.3 at tt, power 7.4 at tt, settle
       6.0 at ss_cold, the fault's convert 11.0; offset 65.7 over 84 runs (its comparator part,
       the trip search on the real neighbours, is most of it) and dnl 9.8 over 60 runs. All
       ngspice runs 303.4, the whole CI run 306.1 CPU minutes; the sign-off took 3326 s of wall
       time, over the specification's 30-minute aim for CI, and this is listed in
       signoff/pending. The run before it, on the same benches but for that failure handling,
       took 375.9 CPU minutes and 4336 s with the same figures.
   * - 11
     - DNL computed from DC bit currents on a capacitance-only extraction cannot see unequal source
       return wiring: 40 ohm more in the MSB's returns moves the 127 to 128 step by 0.86 LSB.
     - would hide a layout fault
     - The array's source and ground wiring must be extracted with resistance, or resistors
       computed from the drawn geometry added, for the dnl row. The array is drawn with one
       source strap a unit onto its row's vss bus, so every bit returns through the same wire,
       and signoff/dac_array.toml judges dnl on Magic's resistance extraction (parasitics "rc").
     - dnl in signoff/dac_array.toml, 20 seeds at every corner, on the drawn array's resistance
       extraction; see DR21.
   * - 12
     - Evenly spaced levels at codes 8, 24 ... 248 never keep bits 2 to 0, so a swap of two low
       DAC bits in the top would pass.
     - would hide a wiring fault
     - levels16 converts codes 3, 17, 34 ... 238, 252 and convert codes 34, 85, 170 and 221, so
       every bit is both kept and rejected with differing low bits.
     - convert, levels16, and the controller testbench (every multiple of 17).
   * - 13
     - en was not defined inside a conversion, so a stale sample could be reported as new.
     - wrong code in use
     - en is looked at in state 0 only. A started conversion finishes, and while en is low the
       controller waits in state 0 with sample high and eoc low.
     - tb/sar_ctrl_tb.sv, and the logic bench around the model (tb/pegsar_tb.sv, logic_bench in
       CI): en low in state 0, en falling inside a conversion, and the first code after en rises
       is a new sample.

Review of the first landed converter
------------------------------------

The landed converter, its benches and its CI log were read again as at a design review, and one
warm-up plus one conversion at tt was timed under several simulator settings. The rows continue
the numbering above. Figures are from the schematic unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR14
     - The whole CI run took 306 CPU minutes, so a 2-core machine would need over 150 minutes
       against CI's 120.
     - blocks landing
     - The whole-converter decks (levels16, convert, convert400, power, transitions, settle) run
       at reltol 1e-3, set once as the project variable reltol in signoff/pegsar.toml; the block
       decks keep reltol 1e-4 in their own option lines. The decks that convert step at 10 ns
       at most and solve with KLU; settle steps at 5 ns at most. levels16 converts its 16 levels in
       one deck, the 85 us whole-converter deck of the plan, so a corner has one warm-up instead
       of four. ngspice cuts trtol from its default of 7 to 1 in every deck that holds an XSPICE
       device, as the controller's bridges and d_cosim are; keeping 7 (xtrtol) halved the time
       points of a conversion, but levels16 at tt then stopped with "timestep too small", so the
       decks keep ngspice's trtol of 1 (design failures, "Whole-converter deck stopped with
       xtrtol=7"). The offset
       bench's comparator part runs the real-network search alone, since only its trip point
       enters the offset, and that search bisects sum - ref_div over 5 mV either side of zero
       from the operating point's offset, in six trials (0.16 mV; see DR26). The preamplifier fault is caught by the
       comparator's short bench (cmp_resolve) instead of a whole conversion. settle takes its
       bottom case in the same transient as the first, after one start-up.
     - The same runs before and after, each alone at one corner (signoff sim, levels at the
       designed centres): levels16 at reltol 1e-4 with 2 ns steps against the present settings
       (reltol 1e-3, 10 ns steps, KLU), the same 16 codes at every corner, each code right (tt
       3327 against 1487 CPU s, ss_cold 3885 against 1592, ff_hot 3793 against 1498); at tt,
       reltol 1e-3 with 2 ns steps gave the same codes in 1742 CPU s. make transitions at reltol 1e-3
       and 10 ns steps puts both transitions where the reltol 1e-4 run did (DR5). settle at ss_cold on the
       schematic array, with the steps still at 6 us, reltol 1e-4 against 1e-3 at 1 ns steps: every figure the same to five digits (0.11492 and
       0.00204 LSB); 1 ns against 5 ns steps: 0.11492 and 0.00409 LSB on the first case,
       0.00204 against 0.00178 LSB on the bottom case (555, 418 and 194 CPU s). convert at tt,
       2 ns against 10 ns steps and 10 ns with KLU: codes 34, 85, 170 and 221 each time (606,
       506 and 433 CPU s). cmp_trip at tt with the narrower search: trip point -0.326 against
       -0.321 mV, kickback -0.311 against -0.31 mV. dnl sets reltol 1e-4 in its own deck, so none of this
       reaches it. The CPU minutes of every bench and of the whole run are printed by .ci/run:
       In the CI run on a clean clone of the commit "Whole-converter decks keep ngspice's
       trtol of 1 with XSPICE devices" (8 logical CPUs, 4 of them busy with make offset200
       beside it), with the array extracted: 219.2 CPU minutes in all and 212.4 in ngspice,
       levels16 83.4 (27.6, 28.2 and 27.6 at tt, ss_cold and ff_hot), offset 46.7 over 84 runs,
       vi_sweep 21.7, settle 13.3, cmp_trip 11.7, convert400 9.8, convert 8.8, dnl 6.3 over 120
       runs in both configurations, power 5.6, loop 2.2, shifter 1.8, cmp_resolve 0.5 and the
       fault 0.5; the sign-off took 2471 s and 166 s of wall time. The CI run before it, with
       xtrtol=7, took 165.1 CPU minutes, with levels16 at tt stopped. The CI run after it, with
       nothing else on the machine and the same figures, took 232.1 CPU minutes (levels16 89.2,
       offset 46.7, vi_sweep 23.0). The 180 were missed after three attempts.

       A fourth attempt, on the drawn array. First, the benches of signoff/pegsar.toml take
       Magic's capacitance extraction with its 244 shorted dummies taken out (make extracted,
       tools/active_array.py), and signoff matches that netlist against the schematic as it
       does Magic's own. A dummy's four terminals are all on vss, so it carries no current and
       loads no net, but each one was evaluated at every iteration. A 7 us copy of convert at
       tt, run in ngspice outside signoff, took 21053 iterations and 4488 accepted time points
       either way and read the same code: 129.1 CPU s with the dummies and 94.1 without. Second,
       vi_sweep holds each of its 101 levels for 1 us in one transient from one operating point,
       instead of a fresh op at each level. At tt (signoff sim vi_sweep) it gave a follower margin
       of 0.603612 V, a diode-cascode margin of 0.11309 V and a V-to-I error of 0.0031797 LSB,
       against 0.603612, 0.113094 and 0.00317956 before, in 107 CPU s against 474 (the CI log's
       7.9 minutes at tt, with the dummies still in). A single
       DC sweep was tried first and failed (design failures, "V-to-I sweep as one DC sweep fell
       back on gmin stepping at every point"). Third, each of cmp_trip's searches is one
       transient from one operating point, which resumes after each decision with the next
       input. The input then settles through 340 ns of precharge, and the offset is still read
       as the mean of sum - ref_div before the strobe. At tt (signoff sim cmp_trip) it gave
       trip_real -0.3253, trip_ideal -0.005 and kickback -0.3203 mV, against -0.3262, -0.015
       and -0.3112 before, each within one step of its bisection (20 and 10 uV). The real search
       alone, on the same netlist, took 67.8 CPU s against 83.5 (ngspice outside signoff). It
       also mends the operating point that the 200-seed offset run lost (design failures,
       "Comparator trip search lost its operating point at one seed in 200"). The CI run on a
       clean clone of the commit "Converter benches take the array's extraction without its
       shorted dummies" (8 logical CPUs, shared with make offset200 on three of them and with
       single-bench runs) took 149.5 CPU minutes in all: levels16 61.2 (19.8, 20.9 and 20.5 at
       tt, ss_cold and ff_hot), offset 33.9, settle 9.7, convert400 7.3, cmp_trip 7.0, convert
       6.5, dnl 5.4 in both configurations, power 3.9, vi_sweep 3.5, shifter 1.9, loop 1.4 (its
       cpu table also listed 14.3 minutes of fault copies from a run outside CI on the same
       machine, which the whole run's own total leaves out). It was not green: vi_sweep at
       ss_cold stopped at 32 us (design failures, "V-to-I sweep stopped at slow, -40 C when its
       drives stepped at once"), which the drives' 1 pF mends. Every other figure equals the run
       before it, but for dnl and offset: the array's devices now take other positions in
       ngspice's mismatch stream, so each seed draws anew (see DR16), and the kickback moves
       within one step of its bisection. The CI run on a clean clone of the commit "The model's
       parameter runs take their decks' includes from the offset bench's writer", with the model,
       the sine, logic and flow benches and three faults added and nothing else on the machine,
       took 134.7 CPU minutes in all and 22 min 52 s of wall time; the sign-offs took 141 s
       (dac_array) and 1214 s (pegsar). Its cpu table: levels16 53.1 (17.5, 18.1 and 17.5 at tt,
       ss_cold and ff_hot, each with its model's block runs), offset 26.8, settle 8.1, convert400
       5.7, cmp_trip 5.6, convert 5.2, dnl 4.2, vi_sweep 4.1, power 3.3, sine 3.2, the R1 fault
       2.5, shifter 1.6, loop 1.1, cmp_resolve 0.4 and the preamplifier fault 0.4; the table
       samples running processes, so it misses some runs of a second or less, and the whole
       run's total is taken from the shell's own account. The 150 CPU minutes and the
       specification's 30 minutes on 8 cores are met, and the ci_time row has left
       signoff/pending. The last CI run, on a clean clone of the commit "Open items and datasheet name the runs behind the crossing, cascode and offset-gap rows", which
       adds the checks that no trial or level reads an earlier run and cmp_noise's clock resistor
       and output load, printed the same figures
       in 123.9 CPU minutes and 21 min 37 s; the sign-offs took 140 s and 1141 s, and its cpu
       table reads levels16 48.7 (15.7, 16.8 and 16.1), offset 24.6, settle 7.2, convert400
       5.4, cmp_trip 5.1, convert 4.7, vi_sweep 4.0, dnl 3.9, power 2.8, sine 2.5, the R1 fault
       2.5, shifter 1.5, loop 0.9, the preamplifier fault 0.4 and cmp_resolve 0.3.
   * - DR15
     - With R2 = 0.995 R1 the ideal code centres put codes 34 and 238 within 0.01 LSB of a
       designed transition, so a few uV moves their codes.
     - erodes linearity and converts_typical
     - levels16, convert and convert400 place every level at the designed code centre,
       (64 + k + 1/2) R1/R2 / 256 V, with R1/R2 = 38.42/38.23 from the drawn rppd bodies.
       convert400 warms up for two conversions, 5.5 us, as long as convert's one at 2 MHz,
       because one 4 MHz conversion was about one master-line time constant short.
     - levels16 at tt (signoff sim): the 16 codes read exactly 3, 17, 34 ... 238, 252, so the fit
       error is 0 and the gain reads the designed -0.49%. In the CI run, on the extracted array, levels16 reads all 16 codes right at tt,
       ss_cold and ff_hot (fit error 0, gain -0.4945% at each), and convert and convert400 read
       34, 85, 170 and 221 at tt.
   * - DR16
     - Every part deck of the offset bench restarted ngspice's one mismatch stream at the
       sample's seed, so the parts shared draws by position and were not independent.
     - honesty, erodes offset margin
     - Each part deck sets its own seed, 16 times the sample's seed plus the part's number, ahead
       of the sign-off header, because ngspice keeps the first seed option it reads. The parts
       are therefore independent draws of their own blocks, and the composed offset is the sum
       of independent parts, not the offset of one converter at one seed.
     - offset, 20 seeds at tt; tools/offset_parts.py prints each part's mean and sigma and their
       RSS beside the composed sigma in the CI log: in the CI run the parts' sigmas are 0.957 (V-to-I), 1.035 (comparator),
       0.392 (divider), 0.044 (pedestal) and 0.141 mV (pedestal units), RSS 1.470 mV against a
       composed sigma of 1.481 mV; mean -0.409 mV, mean - 3 sigma -4.85 mV. make offset200 on the
       extracted array ran 199 of 200 samples: sample 151's comparator part found no operating
       point in some trials, so that run gave no figure. Over
       the 199 that ran, tools/offset_parts.py's summary gives a mean of +0.011 mV and a sigma
       of 1.833 mV (mean - 3 sigma -5.49 mV), the parts' RSS 1.888 mV. Since the shorted dummies
       left the array's netlist, the array's devices take other places in ngspice's mismatch
       stream, so every seed draws anew. In the CI run of the commit "The model's parameter runs
       take their decks' includes from the offset bench's writer", and again in the last CI
       run, the parts' sigmas are 0.957,
       1.607, 0.392, 0.044 and 0.166 mV, RSS 1.919 mV against a composed 1.934 mV; mean -0.238
       mV, mean - 3 sigma -6.04 mV, mean + 3 sigma +5.56 mV. Four samples of the run before,
       re-run on their own netlists with the new trip search (ngspice outside signoff), kept
       their comparator trip points within one 20 uV step (-2.827 against -2.809, -1.120 against
       -1.121, 0.249 against 0.248 and 0.193 against 0.192 mV), so the larger comparator sigma
       comes from the new draws. make offset200's run (signoff sim offset --samples 200, on 8
       workers, on the commit "The model's parameter runs take their decks' includes from the
       offset bench's writer") ran all 200 samples: mean -0.114 mV, sigma 2.000 mV, mean - 3
       sigma -6.115 mV, mean + 3 sigma +5.886 mV, every sample within -5.30 to +6.67 mV; the
       parts' sigmas are 1.243 (V-to-I), 1.406
       (comparator), 0.401 (divider), 0.042 (pedestal) and 0.158 mV (pedestal units), RSS 1.926
       mV against the composed 2.000 mV. It took 255 CPU minutes.
   * - DR17
     - settle toggled sum only between 1.5 and 2.0 V; the recovery from the bottom of the range,
       where the MSB trial pulls sum to about 1.0 V next to the DAC's compliance, was never run.
     - erodes the settling row
     - settle adds a case with vin at code 0's designed centre, where the MSB trial is rejected
       from sum's lowest level, and prints the lowest sum and the Vds - Vdsat of the MSB and
       pedestal cascodes with the MSB trial on.
     - settle at ss_cold in the CI run, on the extracted array: first case 0.0023 and 0.0112
       LSB, lowest sum 1.4987 V, cascode margins 0.611 V (MSB) and 0.649 V (pedestal); bottom
       case 0.0066 LSB as the MSB is rejected and 0.0195 LSB as it returns, lowest sum 0.9997 V,
       cascode margins 0.133 V and 0.154 V. All four errors are judged by the settling row.
   * - DR18
     - The figures that cover DR2, DR6, DR7, DR8 and DR9 were printed but bound by no row.
     - erodes margin
     - Rows of the project's own in signoff/pegsar.toml at every corner: follower_margin
       (over 0.1 V), vi_error (under 0.1 LSB), shifter_delay (under 20 ns) and shifter_dvdd (still
       switching at 1.14 V), both at avdd 3.0 and 3.6 V so that ss_cold reaches the shifter's
       hard case, kickback (within 0.5 mV), clocked_settle (under 0.1 LSB), startup_share (under
       1%), and the comparator's own comparator_decides and comparator_resolve (0.5 LSB in 100
       ns). The follower's worst case, slow MOS with low rppd, is no sign-off corner and stays
       in make crossings.
     - signoff run: the CI run, every row met at tt, ss_cold and ff_hot: follower margin 0.60,
       0.29 and 0.91 V; V-to-I error 0.0032, 0.0073 and 0.0129 LSB; shifter delay 3.20 ns at
       most and still switching at 0.89 V of dvdd or less, at avdd 3.0 and 3.6 V; kickback
       -0.311, -0.306 and -0.338 mV; decides right and resolves in 2.86, 2.88 and 2.90 ns;
       clocked difference 0.0013 LSB at most; start-up share 0.25, 0.20 and 0.27%.
   * - DR19
     - The crossings had not been run.
     - corners not closed
     - make crossings runs each block's shortest bench at six crossings from
       benches/crossings.toml, which includes the sign-off configuration and adds the corners.
     - Block benches at the crossings, on the schematic before the array was extracted: 52 of
       54 runs met their targets at the first run.
       cmp_resolve found no operating point at slow, -40 C, avdd 3.6 V; the bench was mended
       (design failures, "Comparator resolve bench found no operating point at slow, -40 C,
       avdd 3.6 V") and decides in 2.31 ns there. The T/H time constant at slow, 85 C read
       5.25 ns against 5 ns then. make crossings on the commit "vi_sweep sets its levels as PWL
       waves before the run" (899e4a9), with every leaf drawn and extracted (Block benches at
       the crossings): every bench ran at every crossing, the T/H's time constant is 3.81 ns at
       ss_hot, and every figure meets its target but mirror_margin at five crossings (0.027 to
       0.088 V against 0.1 V), which stays listed as at ff_hot and ss_cold.
   * - DR20
     - Some figures in the documents were printed by no run: DR8's pull-down margin, a worst
       error of 2 LSB said to be as at tt, seeds said to settle in benches that run no
       mismatch, and a phase margin claimed at every crossing.
     - honesty
     - Each figure now names the run that printed it or was removed: DR8 below, the
       operating-point note and the phase-margin note. Four design-failure notes whose runs
       were not kept now say so.
     - reading README.md, this table and the design-failure notes against the runs named in
       them.
   * - DR21
     - dnl and settling are bound to the extracted array but were read as met on the schematic.
     - honesty, blocks two binding rows
     - The array is drawn (layout/dac_array.tcl, make layout): the kit's generator for each unit,
       the schematic's common-centroid site map with the 256-unit master interleaved, a ring of
       244 dummies, guard rings that tie the substrate, and one source strap a unit onto its
       row's vss bus. signoff/dac_array.toml judges its DRC, LVS and dnl alone on Magic's
       resistance extraction. signoff/pegsar.toml gives dac_array its layout, so every bench
       that holds the array runs on its capacitance extraction: the whole-converter benches,
       settle, dnl, the offset bench's parts, cmp_trip, loop, steer and vi_sweep. The estimated
       loads of the master line, ped and the bit lines left the top and the block benches.
     - signoff/dac_array.toml in the CI run: SIGNOFF PASS, no DRC error in the kit's deck,
       LVS matched, 432.5 x 403.9 um (174,695 um2), dnl worst of 20 seeds 0.092, 0.102 and
       0.084 LSB at tt, ss_cold and ff_hot on the resistance extraction, and the planted fault
       (one unit's drain on a neighbouring bit's bus) caught by LVS. In signoff/pegsar.toml, on
       the capacitance extraction, the same dnl to 0.001 LSB, settling 0.0195 LSB at ss_cold
       and every converter row met (README.md). settle first read 0.306 LSB there, from the
       master line's start-up, and was mended (design failures, "Settle figure on the
       extracted array still held the master line's start-up").
   * - DR22
     - Every leaf was a grid of devices with net labels and no wires, four of them typed by a
       Python writer.
     - style
     - Every leaf but dac_array is drawn as a wired schematic, supplies at the top and ground
       at the bottom, and the writer is gone. Internal nets keep their old names as wire labels:
       with xschem's own net names the netlists hold the same devices and connections, but
       cmp_resolve's first decision at tt came out wrong, because the operating point left the
       latch in another state. dac_array stays typed by tools/gen_dac_array.py.
     - The netlists that make writes before and after hold the same devices, parameters, port
       order and connections (compared net by net); each leaf was looked at as an SVG.
   * - DR23
     - The converter's gain was never looked at with mismatch, although R1/R2 alone has a sigma
       of 0.149% at tt on the schematic.
     - binding margin unproven
     - The offset bench composes the gain at each of its samples from the runs that it already
       makes: the signal V-to-I's slope (A1, R1 and the signal mirror, from vi_offset) over the
       DAC's average step (A2, R2, the reference mirror, the master and the array, from the dnl
       deck). It prints five parts beside it (R1/R2, the signal mirror's slope, A2's offset
       against the reference, the reference mirror and the array against its master), and
       tools/offset_parts.py prints their sigmas in CI. vi_resistors is drawn as eight bodies,
       ABBA BAAB with a dummy at each end, and its own row holds the sigma of R1/R2 with its
       wiring resistance.
     - gain_mismatch, a row of the project's own: the CI run on a clean clone of the commit "loop, vi_sweep, cmp_trip and the model's block runs take the merged array and vi_stage's gathered fingers, since none of them runs with mismatch; the first finger of each drawn vi_stage device carries the schematic's name, so vi_sweep probes it in every netlist; sum_load's script gives the segment length's reason": gain error mean -0.387%, sigma 0.398%, mean - 3 sigma -1.580% and mean + 3 sigma +0.806% over 20 seeds at tt (parts' sigmas 0.137% resistors, 0.264% signal mirror, 0.100% A2's offset, 0.278% reference mirror, 0.043% array, RSS 0.421%); block parts with dac_array, vi_resistors, sum_load, vi_opamp, vi_stage and comparator extracted. vi_resistors' own row
       (signoff/vi_resistors.toml, Magic's resistance extraction): sigma 0.123% at tt, ss_cold and ff_hot over 20 seeds, in the same run.
   * - DR24
     - The track-and-hold is in no row, and its time constant read 5.25 ns at the ss_hot
       crossing.
     - erodes margin
     - The switch is widened to NMOS 3 um and PMOS 2 um with half-size dummies, which two
       local inverters on sample turn on after it opens, and drawn (layout/track_hold.tcl). Its
       own configuration binds the time constant and the pedestal at every corner on the drawn
       cell, and signoff/pegsar.toml simulates its extraction.
     - signoff/track_hold.toml in the CI run on a clean clone of the commit "Open items list the offset's missing 200-seed run on the drawn leaves" (d6dce5b): SIGNOFF
       PASS, time constant 2.74, 2.84 and 2.49 ns at tt, ss_cold and ff_hot against 5 ns; make crossings
       (899e4a9): 2.52 to 3.81 ns at the six crossings, 3.81 ns at ss_hot.
   * - DR25
     - The signal mirror's diode-side cascode left saturation by 0.181 V at ff_hot.
     - erodes linearity at ff_hot
     - Three recorded attempts (design failures, "Signal mirror cascode window"): the mirror is
       now W 192 um L 2 um, the cascodes W 480 um L 1 um, and vcasp's diode W 8 um. A fixed
       vcasp cannot keep all four devices 0.1 V out of triode over the 5 to 1 current range at
       ff_hot, so the target is still missed there; every device stays saturated.
     - mirror_margin, a row of the project's own at every corner, listed in signoff/pending:
       in the same run 0.105 V at tt, 0.062 V at ss_cold and 0.021 V at ff_hot, on the drawn mirror (vi_sweep).
   * - DR26
     - CI cost depends on the machine by half again, and every drawn leaf adds a configuration.
     - blocks landing
     - The whole-converter benches without mismatch (convert, convert400, power, settle and
       levels16) take the array with each bit's units merged into one device (DR33), and
       vi_stage's fingers gathered into its six devices, and so do loop, vi_sweep, cmp_trip and
       the model's block runs. levels16 took 20.4 CPU minutes over three corners against 48.7
       in the last CI run before the leaves were drawn, and convert 1.8 against 4.7. The offset
       bench's T/H part reads its pedestal with a 5 ns step limit. cmp_trip's search aims each
       trial at the middle of what is left of sum - ref_div, from the operating point's offset
       and the slope between the last two trials, so it covers only the comparator's own trip
       and the offset bench's comparator part takes six trials instead of nine; the deck solves
       with KLU. The shifter's dvdd sweep steps at 0.5 ns at most instead of 20 ps.
     - The CPU table of the CI run: 112.4 CPU minutes for the whole run in the same CI run, with levels16 at 20.4, the offset bench at 46.6 and one convert at tt 1.8. Before loop, vi_sweep, cmp_trip and the model's block runs took the merged array too, the same converter took 142.0, 149.9 and 156.5 CPU minutes in three CI runs (design failures, "CI over its CPU ceiling").
       With every leaf drawn the first CI run took 172.2 CPU minutes. dnl now starts Newton at
       the steering's rail and latches, and the offset bench's comparator part halves its span
       nine times, with its vi, th and noise parts going straight to gmin stepping (the same
       note): the CI run named under DR24 took 140.4 CPU minutes, with the offset bench at
       54.0, levels16 at 27.5 and one convert at tt 2.5. On a later machine, the CI run on a
       clean clone of 09fbb6e, with the same benches, took 178.1 (offset 65.5, levels16 33.3,
       shifter 4.2). With the search above, the CI run that README names (1469b61), on that
       machine, took 121.4: offset 30.4, levels16 26.6, convert400 8.6, dnl 8.4, vi_sweep 5.7,
       cmp_offset_leaf 4.6, settle 4.0, shifter 0.5. The offset's comparator part read mean
       -0.266 mV and sigma 0.976 mV, against -0.264 and 0.973 mV, and the kickback row -0.031,
       -0.047 and -0.008 mV at tt, ss_cold and ff_hot, against -0.011, -0.048 and -0.010 mV.
       A trtol of 50 and a 20 ns step cap were tried and taken out (design failures, "Loosening
       trtol turned a comparator trial the wrong way").
   * - DR27
     - Linearity is shown only to half an LSB.
     - the datasheet says less than it seems to
     - make transitions searches the converter's own transitions on transistors at 11 codes
       across the range, in steps of 1/16 LSB at codes 1 and 128 and 1/8 LSB at the others.
     - make transitions at tt on 899e4a9, recorded in the datasheet (Linearity at the
       transitions): INL within +0.027 and -0.016 LSB at every code but 127, which reads
       -0.109 LSB (a DNL of about +0.1 LSB at the MSB's carry that the model's static weights do
       not show); the model's INL is 0.000 at every code.
   * - DR28
     - The converter's offset differs from its parts by 0.6 mV, unexplained.
     - honesty
     - Explained by the 1/16 LSB staircases: the difference is the T/H's pedestal, which the
       model's block parameters leave out and the offset bench's parts hold.
     - make transitions at tt on 899e4a9: converter offset -0.133 mV against the model's
       -0.743 mV, a difference of 0.61 mV plus or minus 0.12 mV (the transitions into 1 and 128
       sit 0.156 LSB above the model's, and the others but 127 0.19 LSB, plus or minus 1/16
       LSB, so the difference is an offset and not a gain); th's 1 kOhm run at tt
       on the drawn T/H puts the pedestal at 0.539 mV extrapolated to zero input, and the
       divider without mismatch at 0.000 mV, which leaves 0.07 mV, inside the resolution. The
       open item converter_offset_gap left signoff/pending.
   * - DR29
     - The noise estimate leaves out the summing node's current noise.
     - the model's noise about half the real figure
     - benches/sum_noise.sp runs a .noise of the whole summing node: the signal V-to-I with A1
       and R1, the DAC at code 128 with its master line and steering, sum_load and the
       preamplifier with the strobe held in reset, referred to the input. The model's noise term
       takes it at every corner (tools/model_params.py); cmp_noise is gone.
     - sine at every corner in the CI run named under DR24, with the noise from sum_noise:
       281, 264 and 291 uV rms referred to the input, SNDR 49.53, 49.58 and 49.51 dB; the datasheet's noise row says that
       it is an estimate and which sources it holds.
   * - DR30
     - Every DAC update kicks sum upward by 143 to 237 mV.
     - uses 40% of the 250 ns window at tt
     - The steering pair's gates swung from 0 V to avdd, so the switch that was on sat in triode
       and its cascode drain followed sum, then dumped its charge into sum at each change
       (design failures, "dac_steering: full-swing switch gates kicked sum at every update").
       The gates now swing to a rail of about 2.25 V from cross-coupled NAND drivers inside the
       block, so the on switch stays saturated and a switch turns off only once its partner is
       on. The steering is drawn, and its own row holds the charge that the MSB's pair fails to
       steer while it changes.
     - One conversion at code 85, tt, with its waveforms saved, on the schematic steering: sum
       18 to 35 mV above both its levels at each edge (the comparator's precharge, which also
       shows on ref_div) and sum - ref_div within 9.2 mV, against 85 to 173 mV before.
       signoff/dac_steering.toml in the CI run: steer_charge 2.98, 2.73 and 3.77 fC at tt, ss_cold and
       ff_hot against 16 fC. settle prints the largest excursion after its steps:
       1.41 LSB at ss_cold (19.7 LSB before the cure).
   * - DR31
     - The datasheet's DNL is a lucky draw.
     - the datasheet promises half the DNL a user will see
     - make dnl200 runs the drawn array's dnl over 200 seeds at every corner with its wiring
       resistance, and the datasheet quotes its distribution beside CI's 20 seeds.
     - make dnl200 on 5cb4109 (the same array and steering as the CI run named under DR24), in
       the datasheet (DNL over 200 seeds): worst of 200 seeds 0.218, 0.244 and 0.198 LSB at tt,
       ss_cold and ff_hot, 99th percentile 0.198, 0.220 and 0.178 LSB, mean 0.074, 0.082 and
       0.067 LSB. The worst of each of the ten draws of 20 runs from 0.092 to 0.218 LSB at tt,
       and CI's own draw is the lowest of them.
   * - DR32
     - Drawing a leaf disarms the circuit faults that patch its schematic.
     - blocks landing
     - r1_drawn_short draws R1's four bodies 3% short in xschem/vi_resistors.sch and in
       layout/vi_resistors.tcl alike, and swapped_preamp_outputs crosses the preamplifier's
       outputs in xschem/comparator.sch and layout/comparator.tcl alike. Both are built with
       make netlists layout, so that the layout still matches and the converter's benches
       simulate the slip from the extraction.
     - The faults stage of signoff/pegsar.toml in the CI run: 3 of 3 faults caught in the same run, the controller's among them; each circuit patch was applied to a copy while it was written, where signoff extract matched the patched layout to the patched schematic.
   * - DR33
     - The array merge cannot be the cell's view, and 180 CPU minutes leaves no room on a slow
       2-core machine.
     - would corrupt a binding row; blocks landing
     - The merge is made only inside a command bench, on the netlist that signoff hands it
       (tools/merge_array.py, through tools/merged_deck.py, levels16 and the model's block runs). It refuses a header
       that loads a mismatch section, refuses a bit whose units differ in any net or size, and
       checks the groups against the schematic's 256, 64 and 1 to 128 units. dnl, the offset
       bench and its gain parts keep every unit. 150 CPU minutes is the ceiling, 130 the aim.
     - tests/test_merge_array.py (the merge, the refusal, a group that differs, a missing unit);
       the CPU table: 112.4 CPU minutes for the whole run in the same CI run, with levels16 at 20.4, the offset bench at 46.6 and one convert at tt 1.8. Before loop, vi_sweep, cmp_trip and the model's block runs took the merged array too, the same converter took 142.0, 149.9 and 156.5 CPU minutes in three CI runs (design failures, "CI over its CPU ceiling").
   * - DR34
     - 400 kS/s at ss_cold is not the same circuit for free.
     - would trade a binding row for a stretch mode
     - Stretch rows only: rate_400k_extremes (the four codes at 4 MHz at ss_cold and ff_hot) and
       settling_400k (the summing node 125 ns after the MSB switches at ss_cold, which settle
       prints beside the 250 ns figure). No binding row's budget was touched for them. The flow
       times sar_ctrl at a 250 ns period.
     - In the CI run named under DR24: rate_400k_extremes reads 2 LSB at ss_cold and 0 LSB at ff_hot against 4 LSB, and settling_400k 0.637 LSB at ss_cold against 0.25 LSB, which stays listed (signoff/pending, with the analysis). The flow's setup slack at 250 ns is 9.49 ns.
   * - DR35
     - The leaves' mismatch limits at the budget shares fail good layouts.
     - CI red on a correct layout
     - Each drawn leaf's own configuration holds a sigma limit at 1.3 times its share: R1/R2
       0.2%, divider 0.65 mV, signal mirror 0.9 mV, op-amp and comparator 2.1 mV.
     - The leaves' own configurations in the same run, sigma over 20 seeds at tt, ss_cold and ff_hot: vi_resistors R1/R2 0.123, 0.123 and 0.123% (limit 0.2); sum_load 0.310, 0.282 and 0.338 mV (0.65); vi_opamp 1.186, 1.141 and 1.215 mV (2.1); vi_stage 0.690, 0.863 and 0.581 mV (0.9); comparator 1.357, 1.340 and 1.365 mV (2.1). Over 200 seeds (make matching200 on 1469b61; datasheet, Matching over 200 seeds) every leaf is within its share except vi_stage at ss_cold, 0.826 mV against 0.7 (DR41); the comparator reads 1.021, 1.000 and 1.035 mV, and CI's draw is the largest of its ten draws of 20.
   * - DR36
     - A 2% gain row passes parts that clip a full-scale sine.
     - about 1% of parts below 46 dB, unseen
     - The offset bench converts the 0.98 kHz sine on the model at each sample, with that
       sample's own offset (the divider and T/H pedestal folded into the V-to-I's intercept),
       gain, bit weights and trip point, at full scale and at -1 dBFS. R2 and the reference
       devices are unchanged.
     - Two stretch rows, sine_mismatch_full_scale and sine_mismatch_minus_1dbfs: in the same run, full scale 49.14 dB mean and 44.33 dB at the worst sample, one of 20 below 46 dB (sample 1, whose gain of +0.58% clips the sine, as DR1 describes: 597 of its 10000 samples lie beyond the code range); -1 dBFS 48.59 to 48.96 dB. make offset200 on 1469b61, over 200 seeds on the drawn leaves: 3 of 200 below 46 dB at full scale (44.19, 44.90 and 45.33 dB, gains +0.44 to +0.62%), listed as sine_mismatch_200 in signoff/pending; -1 dBFS 48.35 dB or more.
   * - DR37
     - A cascode bias that follows the signal current, sized at ff_hot alone, leaves MA about
       0.08 V at ss_cold.
     - blocks a row (mirror_margin)
     - Not drawn yet. The plan sizes for MA at full scale and MAC at 12.5 uA at every corner:
       MA and MB about twice as wide, with vcasp within 17 mV of its centre at ff_hot. A tracking
       bias is used only if it is shown at both cases at every corner. Listed in signoff/pending
       (DR37 and pegsar:spec:mirror_margin).
     - mirror_margin at every corner (vi_sweep): 0.105, 0.062 and 0.021 V at tt, ss_cold and
       ff_hot in the CI run that README names, against 0.1 V.
   * - DR38
     - pegsar10's full-scale sine clips at the edges of the gain budget (54.6 dB at -1.3%).
     - blocks pegsar10's SNDR row
     - pegsar10's SNDR row converts at -0.5 dBFS, and full scale is a stretch row. pegsar10 is
       not built (signoff/pending, pegsar10 and DR38).
     - sine10 at every corner on the model: not built.
   * - DR39
     - pegsar10's DNL budget leans on CI's lucky draw and understates the fractional sources.
     - blocks the ten-bit DNL row at an unlucky unit sigma
     - The 1/2 and 1/4 sources split one unit through identical cascodes, within 1.5% of their
       ratio; the unit sigma comes from make dnl200. dac_array10 is not built (signoff/pending,
       DR39).
     - dnl10 over 20 seeds at every corner on dac_array10, and its 200-seed run: not built.
   * - DR40
     - The CPU budget leaves out pegsar10's added devices and configurations.
     - blocks landing
     - The offset bench is cut first. Its comparator search now covers only the comparator's own
       trip (DR26), and it took 30.4 CPU minutes in the CI run that README names, against the 20 that
       the plan asks for before pegsar10 joins. pegsar10 is not built and has not been timed
       (signoff/pending, DR40).
     - The CPU table that .ci/run prints.
   * - DR41
     - vi_stage's matching row passes on CI's draw of 20 seeds alone.
     - a leaf over its share; its row fails on an unlucky draw
     - Not drawn yet: the plan sizes MA and MB for the window and the matching together, at
       about twice the W/L and twice the L, or with source degeneration. Listed in
       signoff/pending (DR41).
     - make matching200 on 1469b61 (every drawn leaf's matching row over 200 seeds, extracted):
       mirror_intercept sigma 0.659, 0.826 and 0.555 mV at tt, ss_cold and ff_hot, against the
       0.9 mV limit and the 0.7 mV share. At ss_cold, two of its ten draws of 20 seeds read
       0.912 and 1.011 mV, and CI's draw reads 0.863 mV.
   * - DR42
     - The T/H's pedestal depends on the source impedance, 1.24 mV at tt with 10 kOhm.
     - erodes margin; the widening for DR24 injects more charge
     - A 1 pF cap_cmim on vin inside the block gives the switch's input side as much
       capacitance as its hold side, so the channel charge splits about evenly whatever the
       source; both dummies turn on after sample has fallen, and the PMOS, which barely conducts
       below 1.25 V, is 2 um (design failures, "T/H pedestal with a 10 kOhm source"). The
       pedestal row runs with a 10 kOhm source, the largest that the datasheet allows, at every
       corner, beside the time constant from 1 kOhm.
     - signoff/track_hold.toml in the CI run named under DR24: pedestal 0.363, 0.284 and 0.475 mV with
       10 kOhm at tt, ss_cold and ff_hot against 1 mV (0.575, 0.473 and 0.719 mV with 1 kOhm). make th_sources
       (bcecf8e): 0.27 to 0.46 mV with 20 and 50 kOhm, 1.30 to 1.97 mV with 100 kOhm, where the
       input no longer settles in the bench's tracking time. The datasheet gives the pedestal
       against the source impedance.
   * - DR43
     - At 4 MHz, a conversion right after a large input step reads one code low at tt.
     - stretch claim
     - Datasheet and README narrow the 4 MHz claim to held levels.
     - nothing: convert400 holds each level over the conversion before.
