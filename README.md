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
built. Static inputs convert at every corner, at both mismatch samples and at the four crossed
corners run so far, and a coherent sine near Nyquist gives 37.1 dB of SNDR at tt and at the fast corner
but 31.9 dB at the slow corner and 32.3 dB at the sf_cold crossing (see "A moving input" and
"Crossed corners").

```
 vinp,vinn -50R-> iso gate -> sampling gate -> holdp,holdn -> 32 vtamp -> 64 falling edges -> folding -> 16 fine pairs -> 16 arbiters -> fine[15:0]
                     ^ cal gate + tap mux                    ^ taps k, 64-k                  \ 3 unfolded pairs (T15, T31, T47) -> 3 arbiters -> coarse[2:0]
 vrefp,vrefn -> ladder (64 x res_high_po) -> 32 odd taps -----'
 clk -> clock drivers in the sampler, the array and every arbiter        cal, tap_sel[31:0], trim[223:0] <- calibration logic (rtl/calibration.sv)
```

## Results

Every figure below is from the schematic (junction areas and estimated wire loads, no layout) and from
one run, named RUN below: `.ci/run` of commit 21bcf32 on a fresh clone with an empty HOME, on an
eight-core machine with 24 GB on 2026-12-23. It passed, and `signoff run` ended `SIGNOFF OPEN`. The
commits after it add these results and the crossed corners' make targets, which run outside CI, and
change no circuit, logic or bench of CI. Its analog circuits are those
of the `.ci/run` of b1d1582, and every figure that both runs print is the same in both.

| row | limit | figure | corner or sample |
|---|---|---|---|
| convert_typical | 0 bad codes | 0 of 68 (met) | tt |
| convert_corners | 0 bad codes | 0 at tt, slow and fast (met) | every corner |
| convert_mismatch | 0 bad codes | 0 with seed 1 and seed 2 (met) | tt |
| power | at most 8 mW | 7.49 mW (met; see "Power at 250 MS/s") | tt |
| convert_400 (stretch) | 0 bad codes | 18 of 68 | tt |
| sine_sndr (project) | at least 33 dB | 37.12 dB (met; SFDR 46.04 dB, HD3 -46.29 dBc) | tt |
| sine_sndr_stretch (project, stretch) | at least 35 dB | 37.12 dB (met) | tt |
| fold_margin (project) | at least 10 ps | tt 34.9, slow 34.2, fast 27.9 ps (met) | every corner |
| fold_margin_mismatch (project) | at least 10 ps | seed 1 27.2, seed 2 29.2 ps (met) | tt |
| trim_residual (project) | no amplifier outside [0, 1 step) | tt 1, slow 2, fast 2 | every corner |
| trim_residual_mismatch (project) | as above | seed 1 2, seed 2 5 | tt |
| trim_step (project) | at most 0.25 LSB | tt 0.161, slow 0.151, fast 0.179 LSB (met) | every corner |
| fold_group_margin (project) | at least 10 ps | tt 45.2, slow 62.0, fast 33.7 ps (met) | every corner |
| offset_trimmed | within 0.3 LSB | tt 0.32 and 0.49, slow 1.88 and 2.05, fast 1.12 and 0.87 LSB (seed 1 and seed 2) | both samples at every corner |
| trim_range | margin at least 0 | tt 3.46 and 5.49, slow 1.52 and 3.09, fast 1.33 and 3.20 LSB (met) | both samples at every corner |
| vt_gain (stretch) | at least 1 ps/mV | tt 0.92 and 0.74, slow 1.20 and 1.04, fast 0.60 and 0.53 ps/mV | both samples at every corner |
| decision_time | at most 1.6 ns | 1.857 ns at T31 (T1 1.727, T2 1.742, T16 1.821, T32 1.854, T33 1.847, T63 1.741 ns), trims at the middle code | slow |
| cal_cycles | at most 4,096 | 2,048 (met) | logic bench |
| logic_bench, logic_reset | 0 | 0 and 0 (met) | logic bench |
| arbiter_decisions, arbiter_hold, arbiter_reset | 0 | 0 (met) | every corner |
| sampler_track | at most 100 ps | tt 114.1, slow 147.8, fast 96.3 ps | every corner |
| sampler_settle | at most 1.25 mV | tt 0.16, slow 0.97, fast 0.17 mV (met) | every corner |
| sampler_injection | at most 3.1 mV | tt 1.60, slow 2.55, fast 0.96 mV (met) | every corner |
| sampler_cal | at most 3.1 mV | tt 0.61, slow 2.73, fast 0.25 mV (met) | every corner |
| sampler_hd3 (project) | at most -45 dBc | tt -46.7, slow -46.4, fast -68.3 dBc (met) | every corner |
| sampler_modes (project) | at most 1.25 mV | tt 1.89, slow 3.15, fast 2.10 mV | every corner |
| ladder_settle | at most 1.25 mV | tt 2.53, slow 3.93, fast 1.51 mV | every corner |
| ladder_current | at least 0.3 mA | 0.39 mA lowest (met) | every corner |
| dnl, inl, sndr, model_agreement | see the limits file | not built (model) | |
| cal_cosim, flow rows | see the limits file | not built (co-simulation and flow) | |

All three planted faults were caught: fault_circuit took fold_group_margin to -222 ps at slow,
fault_logic gave 152 failures in the logic bench and fault_clock_gate 9.

## Power at 250 MS/s

The staircase measures the converter's power by pin over its 250 MS/s ramp, and adds the calibration
logic as it stays after done on the same clock. The figures are RUN's at tt:

| part | power |
|---|---|
| supply (vpwr): sampler drivers, clock buffers, 32 amplifiers with squarers, folding and interpolating gates, 19 arbiters | 7.287 mW |
| ladder (vrefp and vrefn) | 0.173 mW |
| clock pin, at the clock source behind 50 ohm | 0.019 mW |
| calibration logic after done: 2 clock gates and a clock inverter switching, 286 registers held (holding 0: 10.13 uW, holding 1: 10.12 uW), leakage of the 414 other cells from the Liberty (0.001 uW) | 0.010 mW |
| total (limit 8 mW) | 7.488 mW |

The logic's figure comes from the kit's transistor netlists of the synthesised cells at the bench's
corner: the clock path as synthesised and one register of each kind on each clock net, standing for the
others (`kanfold.logic_power`); the deck checks that the gated clocks stay low after done. The row is
judged at tt; the same sum was
7.49 and 7.50 mW with the two mismatch seeds, 6.91 mW at the slow corner and 8.18 mW at the fast
corner (1.89 V, 85 C), where no row judges it.

## A moving input

The sine part of the staircase puts a coherent 128-sample sine at 123 MHz (bin 63) and -0.45 dBFS
through the converter on the codes that the staircase found. The tt figures are RUN's; the slow and
fast figures come from `make sine` on the circuits and benches of commit b1d1582, which are RUN's,
outside CI:

| corner | SNDR | SFDR | HD3 of the codes | held difference's HD3, 20 ps after the sampling edge | at the decision instant |
|---|---|---|---|---|---|
| tt | 37.12 dB | 46.04 dB | -46.29 dBc | -47.70 dBc | -41.41 dBc |
| slow | 31.94 dB | 41.39 dB | -41.39 dBc | -47.33 dBc | -38.08 dBc |
| fast | 37.09 dB | 48.65 dB | -49.05 dBc | -55.03 dBc | -49.61 dBc |

The specification's 33 dB is judged at tt (sine_sndr, met). The slow corner misses it by 1.06 dB,
with SNDR 9.5 dB under its SFDR, and the first cut of this change, with 0.95 um compensation devices,
had given 33.44 dB there (make sine outside CI on 7ba3c4c's circuits); what the 1.05 um device costs at
slow has not been split between the hold path and the static trim errors yet (offset_trimmed at slow
is 1.88 and 2.05 LSB with the two seeds). The spectrum at tt is doc/plots/sine_spectrum.png, drawn
by doc/plots/sine_spectrum.py from the tt table of the `.ci/run` of b1d1582, whose sine figures are RUN's. The second cut, on the same bench, gave 30.57, 27.67 and 32.79 dB (commit
7ba81bc): its transmission gates had almost no overdrive near 1.0 V at the slow corner, and the
amplifiers' common source, floating in track, ended at the peak of the input's path instead of the
held level, so a moving input drew a different charge from the hold nodes when the amplifiers fired
(design notes, "The hold-mode error came from the amplifiers' common source" and "Track mode at the
slow corner: low-threshold p devices"). A minimum pfet now lifts the common source to vpwr in track,
the compensation devices are 1.05 um, and the isolation and sampling gates' p devices are
low-threshold. A first cut of that change, with 0.95 um compensation devices, missed trim_range at the
fast corner with seed 1 (-0.55 LSB, .ci/run of 7ba3c4c): its hold common mode sat 23 mV low there and
tilted the untrimmed offsets with T_k (design notes, "The compensation width at the fast corner").

A bootstrapped sampler before that took the sampler bench's third harmonic to -57.8, -50.9 and -61.5
dBc, but its bootstrap capacitors took about 650 fC a side every cycle from the node behind the
sampling switch, which in calibration flows through the tap mux and the ladder, and the staircase
gave 25 bad codes at the slow corner. The design notes ("A bootstrapped sampler that broke calibration
at the slow corner") give the steps, and doc/attempts/bootstrapped_sampler.patch is its netlist.

The change costs decision time and the 400 MS/s stretch row: the common source now starts from vpwr,
the amplifiers' nodes cross vdd/2 about 19 ps later at tt and 28 ps later at slow in the sampler
bench's stand-ins, decision_time went from 1.813 to 1.857 ns, and convert_400 from 0 to 18 bad codes
(design review C16). sampler_modes and sampler_track still miss (signoff/pending).

## Crossed corners

The locked corners pair slow transistors with the cold end, the low supply and high passives, and
fast transistors with the hot end, the high supply and low passives. benches/crossed_corners.toml
adds seven crossings inside the specification's ranges (1.71 to 1.89 V, -40 to 85 C), outside CI:

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| slow_hot | ss | 1.71 V | 85 C | high |
| slow_cold_rc_low | ss | 1.71 V | -40 C | low |
| fast_hot_low_vdd | ff | 1.71 V | 85 C | low |
| fast_cold | ff | 1.89 V | -40 C | low |
| fast_rc_high | ff | 1.89 V | 85 C | high |
| sf_cold | sf | 1.71 V | -40 C | high |
| fs_cold | fs | 1.71 V | -40 C | high |

`make -k -j7 crossed` ran each block's shortest bench there on the circuits and benches of commit
c160369, which are RUN's (the make targets came after it and change neither), and judged every project
row of those benches. Misses are in bold; the rows that already miss at the locked corners
(sampler_track, sampler_modes, ladder_settle) are in signoff/pending with their own figures.

| row | limit | slow_hot | slow_cold_rc_low | fast_hot_low_vdd | fast_cold | fast_rc_high | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|
| fold_group_margin | at least 10 ps | 58.45 | 34.13 | 23.57 | 30.02 | 56.35 | 32.48 | 69.02 |
| trim_step | at most 0.25 LSB | 0.1796 | 0.1524 | 0.1616 | 0.1501 | 0.1885 | 0.1599 | 0.1564 |
| arbiter_decisions, arbiter_hold, arbiter_reset | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sampler_track | at most 100 ps | **138.6** | **147.8** | **116.4** | 94.33 | 96.27 | **137.6** | **118.5** |
| sampler_settle | at most 1.25 mV | 0.1133 | 0.7419 | 0.1893 | 0.1132 | 0.1219 | 0.6888 | 0.2589 |
| sampler_injection | at most 3.1 mV | **3.819** | 2.551 | **6.954** | 2.419 | 0.9689 | 2.125 | **7.066** |
| sampler_cal | at most 3.1 mV | 1.54 | 2.259 | 0.2737 | 0.24 | 0.3856 | 1.173 | **3.589** |
| sampler_hd3 | at most -45 dBc | **-43.61** | -46.34 | -47.18 | -59.84 | -68.51 | **-40.24** | -53.18 |
| sampler_modes | at most 1.25 mV | **1.481** | **2.679** | 0.7329 | **2.321** | **2.451** | **2.242** | **5.111** |
| ladder_settle | at most 1.25 mV | **4.07** | **1.852** | **1.608** | **1.312** | **3.581** | **4.471** | **2.95** |
| ladder_current | at least 0.3 mA | 0.3782 | 0.507 | 0.4923 | 0.5051 | 0.3768 | 0.3875 | 0.3875 |

The arbiter, the fold group and the trim bank meet every row at every crossing. The sampler misses
three rows there that it meets at tt, slow and fast: sampler_injection at slow_hot, fast_hot_low_vdd
and fs_cold, sampler_cal at fs_cold and sampler_hd3 at slow_hot and sf_cold. The injection figure is a
gain of the held difference about 1.8% low at fs_cold, which the half-size dummies leave by
compensating the low-threshold p switch's level-dependent charge too much; a gain common to both modes
is trimmed out with the offsets, and what remains is the modes' difference. The third harmonic at
sf_cold follows the sampling gate's conductance, which dips at 1.0 to 1.05 V where the slow n has
faded (design notes, "The sampler at the crossed corners"). None of the three is mended; they stand
in signoff/pending (crossed_corners). A first attempt changed the isolation gate's threshold and
size. The variants that met sampler_hd3 at sf_cold missed sampler_injection there and at the slow
corner, and a low-threshold n alone missed sampler_hd3 at the slow corner, so none was kept
(design notes, "The isolation gate at the crossed corners").

`make crossed-staircase` then ran the whole converter with its sine part at four crossings: fs_cold
and sf_cold, the worst for the sampler's calibration path and its track mode, and slow_hot and
fast_hot_low_vdd, where its injection misses most, on the same circuits and benches (no mismatch):

| crossing | bad codes | largest code error | fold_margin | trim_residual | sine SNDR | SFDR | HD3 of the codes | held difference's HD3, 20 ps after the edge | power |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 0 | 0 | 44.5 ps | **1** (-0.05 to 0.96 steps) | 36.60 dB | 45.29 dB | -45.29 dBc | -43.29 dBc | 7.10 mW |
| fast_hot_low_vdd | 0 | 0 | 20.0 ps | 0 (0.01 to 0.93 steps) | 35.81 dB | 45.79 dB | -46.81 dBc | -46.75 dBc | 6.59 mW |
| sf_cold | 0 | 1 | 26.3 ps | **5** (-0.01 to 1.29 steps) | **32.34 dB** | 39.21 dB | -39.21 dBc | -40.50 dBc | 6.99 mW |
| fs_cold | 0 | 1 | 50.7 ps | **1** (-0.02 to 0.96 steps) | 36.84 dB | 49.97 dB | -50.71 dBc | -55.68 dBc | 7.02 mW |

Static inputs convert at every crossing that was run. trim_residual misses at sf_cold, fs_cold and
slow_hot as it does at the locked corners (signoff/pending). The sine at sf_cold gives 32.34 dB, under
the 33 dB that sine_sndr holds at tt, and its held difference already carries -40.5 dBc of third
harmonic 20 ps after the edge: there the loss is in track, where at the slow corner (31.94 dB) it is
not (design review C21). The 400 MS/s stretch row runs only at tt and was not run at the crossings.
Each staircase run cost 321 converter cycles, at 12.6 to 16.0 CPU seconds a cycle.

## CI time

RUN took 104.6 minutes on eight cores, alone on the machine, over the 90-minute budget (ci_budget
stands in the pending list). A converter cycle cost 19.7 to 27.0 CPU seconds, where the `.ci/run` of
7ba81bc (66.9 minutes) and of fad552b (57.1 minutes) had 11 to 13. The converter benches' own counts in
RUN, 1,463 converter cycles in all:

| bench | runs | converter cycles a run | CPU seconds a cycle | own-step decks, CPU s a run |
|---|---|---|---|---|
| staircase at tt, with the sine | 1 | 389 | 19.7 | 335 |
| staircase, other runs | 4 | 189 | 20.6 to 21.9 | 266 to 277 |
| linearity | 6 | 42 | 23.2 to 27.0 | 309 to 343 |
| timing | 1 | 66 | 23.1 | none |

That is 34,840 CPU seconds in the converter benches and their own-step decks, against 18,700 by the
same counts in the run of 7ba81bc with the same number of cycles: the cost of a cycle doubled, not the
work. The calibration logic's power decks took 11 to 15 CPU seconds in each staircase run, beside the
converter's sessions. The `.ci/run` of b1d1582, with the same circuits, took 105.5 minutes. The `.ci/run` of 7ba3c4c, with the same devices but 0.95 um compensation devices, took 57
minutes. The linearity bench at the fast corner with both seeds, run outside CI on the day of the `.ci/run` of b1d1582,
cost 21.5 and 22.2 CPU seconds a cycle with the previous circuits (commit bcf45be) and 21.1 and 26.1
with the new devices (0.95 um compensation) running beside them, and 21.0 and 21.2 with 1.05 um: the
machine was slower that day, and the circuits cost about what the previous ones did (`make cost` was
not run). A session held up to 2.71 GB in RUN. The converter benches carry 115-minute bounds, because runs wait
for slots. A machine with two cores cannot run this CI inside 120 minutes.

The figures are produced by `signoff`, which is required to sign off this design: only a run whose last
line is `SIGNOFF PASS` is signed off. The current verdict is `SIGNOFF OPEN`: every row, part and fault not
met or not built yet stands in `signoff/pending` with its figure and reason, and CI prints that list.

## Use

| command | what it does |
|---|---|
| `make typical` | the whole converter at 250 MS/s and 400 MS/s and its sine part at the typical corner (`signoff sim signoff/kanfold.toml staircase --corner tt`) |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/` (the CI job) |
| `make fold-group` | fold group 0 at tt, slow and fast, the deck to iterate the squarers, gates and trim bank on |
| `make bank` | the trim bank alone at T1 and T33, every code held three cycles, at tt, slow and fast |
| `make cal` | the calibration logic's Icarus bench |
| `make sine` | the staircase with its sine part at tt, slow and fast (no mismatch), each corner in its own folder under build/sine, and the spectrum plot from the tt run |
| `make cost` | a converter cycle's CPU seconds and the machine's cycles a wall second with 1, 2, 4, 6 and the machine's slot count of sessions at once (tt, no mismatch), from the files the last `make typical` left; run it on a quiet machine |
| `make corners`, `make linearity`, `make timing`, `make blocks` | single benches at their corners, while designing |
| `make -k -j7 crossed` | outside CI: the sampler, arbiter, fold-group and trim-bank benches at each of the seven crossings of process, supply, temperature and passives in benches/crossed_corners.toml, every project row judged there, each crossing in its own folder under build/crossed |
| `make crossed-staircase CROSSING=name` | outside CI: the whole converter's staircase with its sine part at one crossing (no mismatch) |

`.ci/run` installs the Python packages the project uses (numpy, pytest), checks that ngspice, Icarus
(iverilog and vvp), Yosys, signoff and make are on the machine, prints `signoff/pending` and runs `make test`.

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

A stepped input must change after the decisions and settle before the next rising edge (the benches step
it 0.1 ns before the falling edge). About 20% of a change during the high phase reaches the held
difference: the sampler bench's hold_feedthrough_pct gave 20.7, 21.6 and 19.4% at tt, slow and fast
(`signoff sim` of sampler_block on commit ccee37d, whose circuits are RUN's). A band-limited input, such as
the sine near Nyquist, meets this as a linear two-tap filter, which the sine figures include.

The calibration pins are expected to change just after a falling clock edge, so that the tap mux and the
trim switches settle during the track phase and never kick the taps while the amplifiers decide. The input
common mode is 1.1 V, not the plan's 0.9 V, because at 0.9 V the lowest input gate of the outer amplifiers
has no overdrive at the slow corner. The supply nets are named vpwr and vgnd because ngspice rewrites a node
named vdd on long subcircuit lines (see the design notes).

The calibration logic (rtl/calibration.sv) drives cal, tap_sel and trim from falling-edge flip-flops and
reads fine on the rising edge. It runs on clk, the converter's own clock, through two integrated clock
gates (rtl/clock_gate.sv, sky130_fd_sc_hd__dlclkp_1 once synthesised): the rising-edge registers stop
once the search has finished and the falling-edge ones after the edge that raises done, so that after
done no register takes a clock edge until reset. After reset it searches every amplifier's code by seven
decisions, each a majority of three conversions read on the amplifier's fine bit with its segment's
polarity, keeping a bit while the amplifier still reads above its tap. It runs the whole search twice, because the amplifiers
couple through the hold nodes, and raises done after 2,048 cycles. A code that ends at 0 or 127 raises
range_flag.

### Output coding

The bits leave the IP raw; the back end reads them with this table, which is what the benches' decoder
(`kanfold.table.decode`) does. The fine state p is the code modulo 32, and the code is 32 h + p:

| fine state p | fine bits set | h is |
|---|---|---|
| 0 to 7 | fine0 to fine(p-1) (none for p = 0) | coarse0 |
| 8 to 16 | fine0 to fine(p-1) | coarse1 |
| 17 to 23 | fine(p-16) to fine15 | coarse1 |
| 24 to 31 | fine(p-16) to fine15 | coarse2 |

coarse0, coarse1 and coarse2 are set for codes of at least 15, 31 and 47, so the coarse word is 000, 100,
110 or 111. Where the fine word wraps beyond an end of the range, coarse 000 with p of 24 or more reads as
code 0, and coarse 111 with p below 8 reads as code 63. For example, code 31 is fine15 alone with coarse
110 and code 32 is no fine bit with coarse 110; a decoder that took the half from the number of coarse
ones would read code 31 as 63. A fine word one bit away from exactly one state reads as that state, and
one bit away from two states two apart (a bubble between them) reads as the state between them. Any
other fine word, and any other coarse word, is an error.

## Blocks

| file | subcircuit | contents | MOSFETs |
|---|---|---|---|
| circuits/sampler.spice | sampler | isolation, sampling, dummy and calibration transmission gates per side (nmos in p-wells over deep n-well, bodies tied to the driven node; low-threshold p in the isolation and sampling gates), one-hot tap mux, clock drivers | 226 |
| circuits/ladder.spice | ladder | 64 res_high_po segments (w 5.73 um, l 0.5 um, 7 in parallel), about 0.43 mA at tt | 0 |
| circuits/vtamp.spice | vtamp | four-input precharged amplifier with cascodes, hold-charge compensation and a common source lifted to vpwr in track, a two-inverter squarer on each output, and a trim bank with a large and a small MIM element of every bit on each node, switched at their bottom plates, so the total load never changes with the code | 62 |
| circuits/vtamp_array.spice | vtamp_array | 32 amplifiers and a four-stage clock tree, one branch per segment | 2,004 |
| circuits/folding.spice | fold_gates, interp, folding | two gate levels per fold group with symmetric series stacks, 16 interpolating inverter pairs, coarse buffers and a matching dummy on the fourth amplifier of group 7 | 36, 8, 432 |
| circuits/arbiter.spice | arbiter | NAND arbiter, clock-gated OAI21 hold latch, output buffer | 23 |
| circuits/kanfold.spice | kanfold | the top level: blocks and pins only | 3,099 in all |
| rtl/calibration.sv | calibration | the calibration logic (SystemVerilog, synthesises with Yosys onto sky130_fd_sc_hd to 703 cells, 286 of them registers) | |
| rtl/clock_gate.sv | clock_gate | a latch-based clock gate, the kit's sky130_fd_sc_hd__dlclkp_1 in synthesis | |

## Benches

| bench | kind | what it does |
|---|---|---|
| staircase | command (`kanfold.staircase`) | whole converter: each amplifier's own step from the fold-group decks of all eight groups, a middle-code pass tied at every fourth amplifier, probe codes by the calibration rule, a probe pass tied at every amplifier, codes from the probe and the own step by the same rule, a refine pass that applies the rule again at every amplifier, a check pass whose residuals must lie in [0, 1 step), then the 64 code centres and two inputs beyond each end at 250 MS/s (and at 400 MS/s at tt), read on the next rising edge, with the power over them from the supply, the references and the clock source; beside the converter's sessions, the calibration logic synthesised with Yosys, its clock path and one register of each kind on each clock net on the kit's cells after done (`kanfold.logic_power`), added to that power; at tt without mismatch (and at any corner with KANFOLD_SINE=1) each worker then runs one coherent half of a 128-sample sine at bin 63 (123 MHz) and -0.45 dBFS after two warm-up cycles, on the same codes, and prints SNDR, SFDR and HD3 of the codes and the held difference's HD3 20 ps after the sampling edge and at the decision instant of the amplifier nearest balance |
| linearity | command (`kanfold.linearity`) | whole converter from the pins, on two workers: 17 inputs 4 LSB apart put one point 1 LSB and one 3 LSB from every amplifier's transition, read on its own fine arbiter; zero fits before trim, codes by the rule, zero fits after trim |
| timing | command (`kanfold.timing`) | whole converter: the zero of T1, T2, T16, T31, T32, T33 and T63 is fitted over 12 LSB and again over 2 LSB, then inputs 0.5 LSB either side of it toggle the bit; the largest delay from clk to the fine pin |
| fold_group | command (`kanfold.foldgroup`) | fold group 0: four amplifiers with squarers and trim banks, the group's gates, its direct interpolator with the loads of its neighbours, and its arbiter, from the ladder and a 50 ohm source; the 64 code centres, then each amplifier at its tap with codes 48 and 80, each held two cycles and read on the second, and the others at 64 |
| trim_bank | command (`kanfold.trimbank`) | the amplifiers at T1 and T33 alone, from the ladder and a 50 ohm source, each at its own transition: all 128 codes held three cycles and read on the third, then 0.5 LSB either side of the transition at code 64 for the gain; the largest single-code step in LSB |
| logic | command (`kanfold.logic`) | the calibration logic in Icarus around a behavioural converter with fixed-seed offsets, steps, coupling and decision noise; codes against the truncation rule, cycles to done, unknown outputs after reset, a stuck fine bit that must end in done with range_flag, clock edges at the registers and held pins over 3,000 cycles after each done, and a reset after done that must run a whole new calibration to the same codes |
| sampler_block | deck | the sampler with the ladder and 32 stand-in amplifiers built from the vtamp's own input devices behind a copy of the array's clock tree: track time constant, settling at 250 and 400 MS/s, injection, a coherent 123 MHz sine whose held difference gives the track-mode HD3, the pin feedthrough during hold, the same tap difference held from the pins and through the calibration path after the logic's four-cycle wait, tap settling and ladder current |
| arbiter_block | deck | one arbiter against its own budget |
| cost | command (`kanfold.cost`, make cost, outside CI) | short converter decks run 1, 2, 4, 6 and 8 at a time through the memory slots, CPU seconds a cycle with the setup taken out, and the machine's cycles a wall second |

The converter benches keep one ngspice process per worker in pipe mode and stop, alter and resume one
transient, so that the trims change between passes without a new setup and new warm-up cycles. Each session
holds up to 2.56 GB, so the sessions on a machine are limited by its memory as well as its cores (slots of
2.6 GiB under /tmp/kanfold-ngspice-slots). No more than six sessions run at once: `make cost` gave 0.100,
0.183, 0.341, 0.591 and 0.409 converter cycles a wall second with 1, 2, 4, 6 and 8 sessions (9.8 to 12.4 CPU
seconds a cycle, tt, on a machine shared with other work). Runs take their slots in order of their longest session's
cycles, so that the longest runs start first. Every transient deck runs with KLU and device bypass under a 15 ps ceiling,
chosen on the fold-group deck (see the design notes). Each bench prints its converter cycles and the CPU
seconds of its sessions.

Every code comes from the calibration logic's rule (`kanfold.calibration.search`: seven decisions, most
significant first, a bit kept while the amplifier still reads above its tap, so the result is truncated)
applied to a line through the amplifier's own difference with the slope of its own step. The step is
measured on a fold-group deck at the same corner and seed with the other amplifiers held, so it carries
no coupling. The deck is not the converter's netlist, so with mismatch its draw differs from the
converter's. The refine pass reads every amplifier again at its new code, so its correction starts from
the converter's own difference.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| fault_circuit | tests/faults/fold_pairing.patch: the first gate of each fold group takes the a edge of the second amplifier where it needs the b edge | fold_group_margin |
| fault_logic | tests/faults/logic_wrong_sign.patch: the search reads the fine bit without its segment's polarity | logic_bench |
| fault_clock_gate | tests/faults/logic_clock_open.patch: both clock gates held open, so every register takes each clock edge after done | logic_bench |

## Documents

The design notes (doc/design_notes.rst) keep each failure met while designing with its cause and fix. The
design review (doc/design_review.rst) gives each finding of the plan's review and of the first cut's
review with the test or run that covers it.
