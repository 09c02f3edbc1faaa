# kanfold

kanfold is a 6-bit, 250 MS/s time-based folding flash ADC for one I or Q channel of a direct-conversion
receiver, on SKY130 at 1.71 to 1.89 V and -40 to 85 C. Thirty-two precharged dynamic amplifiers turn the
difference between the sampled input and their ladder taps into the time difference of two falling edges,
and a two-inverter squarer on each output sharpens those edges. NOR and NAND gates fold the squared edges by
four, gate-weighted inverters interpolate between neighbouring folded pairs, and 19 NAND arbiters with
clock-gated hold latches deliver 16 fine and 3 coarse bits. At power-up the calibration logic ties the
sampler's input to each amplifier's taps in turn and trims the amplifier with a constant-load MIM bank on
its output nodes. Every analog block is transistors and nothing is drawn yet. The calibration logic is
SystemVerilog with its own bench; the real-number model, the logic's flow and its co-simulation are not
built.

```
 vinp,vinn -50R-> iso gate -> sampling gate -> holdp,holdn -> 32 vtamp -> 64 falling edges -> folding -> 16 fine pairs -> 16 arbiters -> fine[15:0]
                     ^ cal gate + tap mux                    ^ taps k, 64-k                  \ 3 unfolded pairs (T15, T31, T47) -> 3 arbiters -> coarse[2:0]
 vrefp,vrefn -> ladder (64 x res_high_po) -> 32 odd taps -----'
 clk -> clock drivers in the sampler, the array and every arbiter        cal, tap_sel[31:0], trim[223:0] <- calibration logic (rtl/calibration.sv)
```

## Results

Every figure below is from the schematic (junction areas and estimated wire loads, no layout), at the
corner named. None comes from a full CI run of this version yet. They come from single-bench runs made
while designing it, each named in the table, and from a CI run of the same circuits that was stopped
before it finished. The runs named "this version" ran the final bench commands directly, with the
model headers and netlists that the stopped CI run had written for that corner and sample. The runs
marked "with check pass" used a third tied pass that the final staircase replaces by the check on the
ramp. Their codes come from the same passes and the same rule.

| row | limit | figure | run |
|---|---|---|---|
| convert_typical | 0 bad codes | 0 of 68 (met) | staircase, tt, `signoff sim`, with check pass |
| convert_corners | 0 bad codes | tt 0, fast 0, slow 0 (met) | staircase; tt by `signoff sim` and fast in the stopped CI run, both with check pass; slow in this version |
| convert_mismatch | 0 bad codes | seed 1: 0, seed 2: 0 (met) | staircase, tt; seed 2 in the stopped CI run with check pass, seed 1 in this version |
| power | at most 8 mW | 6.36 mW at tt (met); 7.70 mW at fast, 5.32 mW at slow | staircase |
| convert_400 (stretch) | 0 bad codes | 5 of 68 | staircase, tt |
| fold_margin (project) | at least 10 ps | tt 51.3, fast 46.9, slow 30.9 ps (met) | staircase |
| fold_margin_mismatch (project) | at least 10 ps | seed 1: 40.8, seed 2: 42.1 ps (met) | staircase |
| trim_residual (project) | no amplifier outside [0, 1 step) | on the ramp: slow 32, fast 19; on a tied check pass: tt 1, fast 2 (not met) | staircase; the fast ramp figure computed from the stopped CI run's waveforms |
| trim_residual_mismatch (project) | as above | on the ramp: seed 1 27, seed 2 23; seed 2 on a tied check pass 17 (not met) | staircase, tt |
| fold_group_margin (project) | at least 10 ps | tt 58.6, slow 42.0, fast 56.9 ps (met) | fold_group, `make fold-group` |
| offset_trimmed | within 0.3 LSB | tt 0.17 LSB without mismatch; seed 2 at tt 0.64, seed 1 at slow 0.99, seed 2 at slow 1.34 LSB (not met) | linearity; tt by `signoff sim`, seed 2 at slow in this version, the others from the stopped CI runs |
| trim_range | margin at least 0 | tt 5.27, seed 2 at tt 3.28, seed 1 at slow 1.12, seed 2 at slow -0.49 LSB (not met) | linearity |
| vt_gain (stretch) | at least 1 ps/mV | tt 1.21, seed 2 at tt 1.12, seed 1 at slow 0.84, seed 2 at slow 0.97 ps/mV | linearity |
| decision_time | at most 1.6 ns | 1.624 ns at T31, 1.527 ns at T1 (not met) | timing, slow, trims at the middle code, this version |
| cal_cycles | at most 4,096 | 2,048 (met) | logic |
| logic_bench, logic_reset | 0 | 0 and 0 (met); a stuck fine bit ends in done with range_flag at cycle 2,048 | logic |
| dnl, inl, sndr, model_agreement | see the limits file | not built (model) | |
| cal_cosim, flow rows | see the limits file | not built (co-simulation and flow) | |
| arbiter_decisions, arbiter_hold, arbiter_reset | 0 | 0 at tt, slow and fast (met) | arbiter_block, first cut's CI run (block unchanged) |
| sampler_track | at most 100 ps | tt 95.7, slow 303, fast 72.7 ps (not met at slow) | sampler_block, first cut's CI run (block unchanged) |
| sampler_cal | at most 3.1 mV | tt 0.41, slow 26.9, fast 0.13 mV (not met at slow) | sampler_block, first cut's CI run |
| sampler_injection | at most 3.1 mV | tt 0.77, slow 1.11, fast 0.22 mV (met) | sampler_block, first cut's CI run |
| ladder_settle, ladder_current | 1.25 mV, 0.3 mA | 0.91 mV worst, 0.39 mA lowest (met) | sampler_block, first cut's CI run |

Beside the rows, the fold-group deck gives each amplifier's own step at the arbiter: 1.74 to 1.92 ps a
code at tt, 1.10 to 1.37 ps at the slow corner and 1.86 to 2.00 ps at the fast one, and the bank is
monotonic through its middle code at all three. The linearity bench puts the step at 0.085 to 0.115 LSB
at tt without mismatch and the untrimmed offsets within 1.53 LSB. The trimmed codes lie between 52 and 74
at tt and between 31 and 84 with seed 2.

The residuals of the rule miss their bound because the amplifiers still couple through the hold nodes:
with seed 2 a tied amplifier moved by up to 8.8 ps between the probe and check passes although the probe
codes lay within 7 codes of the final ones, and at the slow corner the probe codes lay up to 43 codes
away. The check on the ramp reads the input path rather than the tap mux, and that differs from the tied
difference by about one step at the fast corner. The converter still converts at every corner and with
both samples, because the fold margin (31 ps or more) absorbs residuals of a few steps.

A converter cycle costs 23 to 26 CPU seconds with six or seven sessions on the machine, at about 290
time points, and a session holds 2.5 GB. The CI run of this version is estimated at about 670 converter
cycles of the staircase, 230 of the linearity bench and 66 of the timing bench, about 440 core-minutes.
That is more than twice the 200 core-minute budget, and the converter benches carry 115-minute bounds,
not 30 (ci_budget in the pending list). It needs the eight cores and seven memory slots of this machine
to stay inside CI's 120 minutes.

The figures are produced by `signoff`, which is required to sign off this design: only a run whose last
line is `SIGNOFF PASS` is signed off. The current verdict is `SIGNOFF OPEN`: every row, part and fault not
met or not built yet stands in `signoff/pending` with its figure and reason, and CI prints that list.

## Use

| command | what it does |
|---|---|
| `make typical` | the whole converter at 250 MS/s and 400 MS/s at the typical corner (`signoff sim signoff/kanfold.toml staircase --corner tt`) |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/` (the CI job) |
| `make fold-group` | fold group 0 at tt, slow and fast, the deck to iterate the squarers, gates and trim bank on |
| `make cal` | the calibration logic's Icarus bench |
| `make corners`, `make linearity`, `make timing`, `make blocks` | single benches at their corners, while designing |

`.ci/run` installs the Python packages the project uses (numpy, pytest), checks that ngspice, Icarus
(iverilog and vvp), signoff and make are on the machine, prints `signoff/pending` and runs `make test`.

## Pins

| pin | direction | level or timing |
|---|---|---|
| vinp, vinn | input | 1.1 V +- 0.2 V each (0.8 Vpp differential full scale), from a 50 ohm source per side |
| vrefp, vrefn | input | 1.3 V and 0.9 V (ladder ends) |
| clk | input | 50% duty; low tracks and precharges, high holds and evaluates |
| cal | input | 1 during calibration: the isolation gate opens and the tap mux drives the sampler's input |
| tap_sel0 to tap_sel31 | input | one-hot: tap_sel`a` ties the input to taps 2a+1 and 63-2a, the transition of amplifier `a` |
| trim0 to trim223 | input | amplifier `a` takes a 7-bit offset-binary code on trim`7a` (most significant) to trim`7a+6`; a higher code moves capacitance from side b to side a and raises the amplifier's transition |
| fine0 to fine15, coarse0 to coarse2 | output | held decisions, valid from the decision until the next one; read them on the next rising clock edge |
| vpwr, vgnd | supply | 1.71 to 1.89 V |

The calibration pins are expected to change just after a falling clock edge, so that the tap mux and the
trim switches settle during the track phase and never kick the taps while the amplifiers decide. The input
common mode is 1.1 V, not the plan's 0.9 V, because at 0.9 V the lowest input gate of the outer amplifiers
has no overdrive at the slow corner. The supply nets are named vpwr and vgnd because ngspice rewrites a node
named vdd on long subcircuit lines (see the design notes).

The calibration logic (rtl/calibration.sv) drives cal, tap_sel and trim from falling-edge flip-flops and
reads fine on the rising edge. After reset it searches every amplifier's code by seven decisions, each a
majority of three conversions read on the amplifier's fine bit with its segment's polarity, keeping a bit
while the amplifier still reads above its tap. It runs the whole search twice, because the amplifiers
couple through the hold nodes, and raises done after 2,048 cycles. A code that ends at 0 or 127 raises
range_flag.

## Blocks

| file | subcircuit | contents | MOSFETs |
|---|---|---|---|
| circuits/sampler.spice | sampler | isolation, sampling, dummy and calibration transmission gates per side (nmos in p-wells over deep n-well, bodies tied to the driven node), one-hot tap mux, clock drivers | 226 |
| circuits/ladder.spice | ladder | 64 res_high_po segments (w 5.73 um, l 0.5 um, 7 in parallel), about 0.43 mA at tt | 0 |
| circuits/vtamp.spice | vtamp | four-input precharged amplifier with cascodes and hold-charge compensation, a two-inverter squarer on each output, and a trim bank of seven element pairs that swap between the two nodes, so the total load never changes with the code | 61 |
| circuits/vtamp_array.spice | vtamp_array | 32 amplifiers and a four-stage clock tree, one branch per segment | 1,972 |
| circuits/folding.spice | fold_gates, interp, folding | two gate levels per fold group with symmetric series stacks, 16 interpolating inverter pairs, coarse buffers and a matching dummy on the fourth amplifier of group 7 | 36, 8, 432 |
| circuits/arbiter.spice | arbiter | NAND arbiter, clock-gated OAI21 hold latch, output buffer | 23 |
| circuits/kanfold.spice | kanfold | the top level: blocks and pins only | 3,067 in all |
| rtl/calibration.sv | calibration | the calibration logic (SystemVerilog, synthesises with Yosys to about 500 cells) | |

## Benches

| bench | kind | what it does |
|---|---|---|
| staircase | command (`kanfold.staircase`) | whole converter: each amplifier's own step from the fold-group decks of all eight groups, a middle-code pass tied at every fourth amplifier, probe codes by the calibration rule, a probe pass tied at every amplifier, final codes from the probe and the own step by the same rule, then the 64 code centres and two inputs beyond each end at 250 MS/s (and at 400 MS/s at tt), read on the next rising edge; each amplifier's residual is read on the ramp, halfway between the two code centres around its transition |
| linearity | command (`kanfold.linearity`) | whole converter from the pins: 17 inputs 4 LSB apart put one point 1 LSB and one 3 LSB from every amplifier's transition, read on its own fine arbiter; zero fits before trim, codes by the rule, zero fits after trim |
| timing | command (`kanfold.timing`) | whole converter: the zero of T1, T2, T16, T31, T32, T33 and T63 is fitted over 12 LSB and again over 2 LSB, then inputs 0.5 LSB either side of it toggle the bit; the largest delay from clk to the fine pin |
| fold_group | command (`kanfold.foldgroup`) | fold group 0: four amplifiers with squarers and trim banks, the group's gates, its direct interpolator with the loads of its neighbours, and its arbiter, from the ladder and a 50 ohm source; the 64 code centres, then each amplifier at its tap with codes 48 and 80 and the others at 64 |
| logic | command (`kanfold.logic`) | the calibration logic in Icarus around a behavioural converter with fixed-seed offsets, steps, coupling and decision noise; codes against the truncation rule, cycles to done, unknown outputs after reset, and a stuck fine bit that must end in done with range_flag |
| sampler_block, arbiter_block | decks | the sampler with the ladder, and one arbiter, against their own budgets |

The converter benches keep one ngspice process per worker in pipe mode and stop, alter and resume one
transient, so that the trims change between passes without a new setup and new warm-up cycles. Each session
holds about 2.8 GB, so the sessions on a machine are limited by its memory (slots under
/tmp/kanfold-ngspice-slots). Every transient deck runs with KLU and device bypass under a 15 ps ceiling,
chosen on the fold-group deck (see the design notes). Each bench prints its converter cycles and the CPU
seconds of its sessions.

Every code comes from the calibration logic's rule (`kanfold.calibration.search`: seven decisions, most
significant first, a bit kept while the amplifier still reads above its tap, so the result is truncated)
applied to a line through the amplifier's own difference with the slope of its own step. The step is
measured on a fold-group deck at the same corner and seed with the other amplifiers held, so it carries
no coupling. The deck is not the converter's netlist, so its mismatch draw differs, which moves a step by
far less than the 20% that would move a code by one.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| fault_circuit | tests/faults/fold_pairing.patch: the first gate of each fold group takes the a edge of the second amplifier where it needs the b edge | fold_group_margin |
| fault_logic | tests/faults/logic_wrong_sign.patch: the search reads the fine bit without its segment's polarity | logic_bench |

## Documents

The design notes (doc/design_notes.rst) keep each failure met while designing with its cause and fix. The
design review (doc/design_review.rst) gives each finding of the plan's review and of the first cut's
review with the test or run that covers it.
