Design review
=============

The plan was reviewed before design by reviewers who had no part in it (R1 to R9), and a second
reading of the plan found four more cases (C1 to C4). The first cut was then reviewed on its own
netlists (R10 to R18), and the plan was revised for each finding. The staircase's own passes found
C5 in the second cut, and the work on the decision path and the sampler found C6 to C9 in the
benches and blocks. The bank that fixes C5 was reviewed again from the specification and its own
plan (C10 to C14). The second cut was reviewed with a moving input and a second reading of the
revised plan (R19 to R29). The probes of the hold path that followed found C15 and C16, and the
linearity bench at the fast corner found C17 in the first fix of C15. A count of the calibration
logic's power found C18, a reading of the README as a back-end designer found C19, and the
block benches and the whole converter at the crossed corners found C20 and C21. Each row gives the failing
case, its severity, what the design does about it and the test or run that covers it. "CI" marks a check that runs in every CI run; the
others are make targets whose results are recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A search on sign decisions stops on the last under-corrected code, so the residual is up
       to one whole step; a 0.36 LSB step leaves 17% of amplifiers above 0.3 LSB.
     - serious
     - Trim step near 0.14 LSB at tt and at most 0.25 LSB at every corner. Every bench sets codes
       with the calibration logic's rule (``kanfold.calibration.search``: seven offset-binary
       decisions, most significant first, truncation), never the nearest code.
     - linearity (offset_trimmed, CI); trim_bank (trim_step, the worst of the 127 steps at T1 and
       T33, every corner, CI); tests/test_calibration.py (truncation known answers, CI)
   * - R2
     - The outer amplifiers and the cap corners set the step: at T1 one gate per side is below
       threshold and cap_high makes the unit 3.46 fF.
     - serious
     - vcm raised to 1.1 V so that every input gate keeps overdrive at the slow corner; the step
       is measured for every amplifier at every corner and the bank is sized from the worst.
     - linearity (trim_range, step of every amplifier at tt, slow and fast, CI); trim_bank
       (trim_step at T1, with cap_high at the slow corner and cap_low at the fast one, CI); timing
       (T1 and T63 among its transitions, CI)
   * - R3
     - The floating hold nodes drift against the held taps while the amplifiers fire (110 to
       140 mV estimated).
     - serious
     - Cascoded input devices, and half-size compensation devices on the clock that return the
       channel charge (370 mV of droop became 26 mV, see the design notes). Calibration samples
       through the same switch. Probe codes are set on all amplifiers at once, because the
       amplifiers' discharge couples through the shared hold nodes.
     - staircase (end codes at every corner, CI); linearity (untrimmed offsets at T1 and T63, CI)
   * - R4
     - The bits were captured on the edge that clears them.
     - serious
     - A clock-gated hold latch behind every arbiter keeps the decision until the next one; the
       benches read the bits at the next rising edge.
     - staircase (CI); arbiter_block (hold_flips, reset_glitches, CI). The flow's hold slack is
       not built yet and stays pending.
   * - R5
     - A separate calibration switch onto the hold node stores its own injection.
     - major
     - The calibration gate ties the sampler's input node to the tap mux behind the isolation
       gate, so both modes sample through the same gate.
     - staircase and linearity (codes from tap-tied passes, CI); sampler_block (cal_error_mv, CI)
   * - R6
     - The simulation budget did not close (260 to 310 core-minutes).
     - major
     - One ngspice process per worker in pipe mode, expanded once; a middle-code, a probe and a
       check pass; two workers per run. Every converter bench prints its cycles and CPU seconds.
     - CI run time recorded in the README; ci_budget in the pending list while it does not hold
   * - R7
     - Both nodes swing fully every cycle; a fixed bank load breaks the power row.
     - major
     - Nodes near 55 fF, every bank element always on one of the two nodes, no fixed load
       capacitor.
     - staircase (power, CI)
   * - R8
     - The ladder's settling line contradicted its current.
     - minor
     - Ladder current above 0.3 mA; the taps must settle to 0.1 LSB before the next sample.
     - sampler_block (tap_settle_mv, CI); staircase at 250 and 400 MS/s
   * - R9
     - The folding wiring and the coarse margin were loose.
     - minor
     - Level one pairs (s0, s1) and (s2, s3); level two takes early of the a edges and late of
       the b edges; the coarse bit is read 7 LSB or more from its threshold.
     - tests/test_table.py (codes 0, 1, 15, 16, 17, 31, 32, 33, 47, 48, 63, CI); staircase (CI)
   * - C1
     - The hold latch can take an opposite decision while the arbiter resets, because the
       folded inputs return low at different times.
     - serious
     - The hold latch takes a decision only while clk is high (clock-gated OAI21 pair) and closes
       on the falling edge, before the inputs can return (about 125 ps later).
     - arbiter_block (hold_flips with return skews of 0 to 400 ps in both orders, both held
       decisions, CI); staircase reads the held bits at the next rising edge (CI)
   * - C2
     - Folding compares edges of different amplifiers, which coincide when their low taps are
       below threshold (code 55 at the slow corner).
     - serious
     - vcm is 1.1 V, so the lowest gate (0.9 V) keeps overdrive at the slow corner. The first
       CI run gave 0.034 ps of separation at tt, which R10 explains; squared edges fixed it.
     - fold_group (fold_group_margin at every corner, CI); staircase (fold_margin and
       fold_margin_mismatch after trim, CI)
   * - C3
     - Trim codes in the benches never came through the calibration input path.
     - serious
     - The converter benches find every code with cal = 1 and tap_sel stepping through all 32
       amplifiers, from the time difference at each tied tap.
     - staircase and linearity (CI)
   * - C4
     - The decision budget and bench could miss the slowest amplifier, which is at the centre.
     - major
     - The timing bench measures T31, T32 and T33 as well as T1, T2, T16 and T63 and reports
       the largest delay.
     - timing (decision_time at the slow corner, CI)
   * - R10
     - The folding gates blend the amplifiers' 0.4 ns ramps, so the fold collapses (best +0.1 ps
       where ideal selection gives 57 ps).
     - serious
     - A two-inverter squarer on each amplifier output inside vtamp. Squared edges exposed a
       30 ps skew of the b path, removed by widening the second-level NAND stack (design notes).
     - fold_group (fold_group_margin at tt, slow and fast, CI); fault_circuit (a pairing slip in
       fold_gates, caught by fold_group_margin, CI)
   * - R11
     - The benches' own start-up file and the default solver cost three times what they need.
     - serious
     - ``.options klu bypass=1`` in every transient deck, signoff's own start-up file, and a
       15 ps ceiling chosen on the fold-group deck. The pipe-mode sessions stay, because a batch
       run per pass would repeat 19 s of setup and two warm-up cycles (design notes).
     - staircase, linearity and fold_group print their cycles and CPU seconds (CI)
   * - R12
     - CI does not fit a two-core machine (about 700 core-minutes).
     - serious
     - Path bench on 17 pin inputs a pass, a middle-code pass of 9 ties that also reads the
       neighbours, and the ceiling by measurement. The staircase still needs three passes of 32
       ties (probe, refine, check) for R13 and R17. The measured total is in the README.
     - README CI figures; ci_budget in the pending list while it does not hold
   * - R13
     - Codes from the nominal step overshoot, because tied amplifiers moved about 1 ps a code.
     - major
     - Each code comes from the amplifier's own line: its probe-pass difference and its own step
       from the fold-group decks at the same corner, by the logic's rule, a refine pass that
       repeats the rule with the others at their new codes, then a tied check pass at every
       amplifier's own tap.
     - staircase (trim_residual, met at tt and pending at slow and fast, residual_min_codes and
       residual_max_codes, CI); cal_cosim is not built yet and stays pending
   * - R14
     - The amplifiers couple through the floating hold nodes, so an amplifier trimmed early
       drifts as the others are trimmed.
     - major
     - The calibration logic runs the search twice (2,048 cycles). The staircase emulates the
       second pass by anchoring at the probe pass, and a third by its refine pass.
     - logic (cal_cycles, and two draws with strong coupling that a one-pass search fails, CI);
       staircase (tied_move_max_ps and check_move_max_ps, CI)
   * - R15
     - The sampler misses its own track and calibration rows at the slow corner.
     - major
     - The calibration row now follows the logic's four-cycle wait and is met at every corner
       (2.98, 1.24 and 1.79 mV). The track row is not fixed: 100.6 ps at tt and 383.6 ps at the
       slow corner. Low-threshold p devices gave 111.5, 144.3 and 94.3 ps and, like the
       bootstrapped switches before them, were not kept (R19).
     - sampler_block (sampler_cal, CI; sampler_track, pending, CI)
   * - R16
     - A set trim bit loaded both nodes, so the code moved the amplifier's mean delay by up to
       97 ps and ate the fold margin.
     - serious
     - Each bit moves the larger element of its pair to one node and the smaller to the other,
       so the total on the two nodes is the same for every code (offset binary, seven decisions).
     - staircase (fold_margin after trim, every corner and both samples, CI); fold_group (its
       steps at 48 and 80 with the others at 64, CI)
   * - R17
     - A line through the code-0 and probe passes measures the coupling, not the step.
     - serious
     - The line is anchored at the probe pass and its slope is the amplifier's own step measured
       with the others held. The residual of the tied check pass must lie in [0, 1 step).
     - staircase (trim_residual and trim_residual_mismatch, CI). The residuals left outside the
       bound with mismatch come from the bank's uneven steps (design notes), and both rows stay
       pending at the corners and samples that miss
   * - R18
     - The simulation budget does not close (300 to 370 core-minutes).
     - serious
     - As R12. cal_cosim will run on the fold-group deck.
     - README CI figures; ci_budget in the pending list while it does not hold
   * - C5
     - With mismatch the trim bank's single-code steps range from 0.1 to 6.2 ps against a mean
       of 1.8 ps (the largest at a five-bit carry, about 0.3 LSB). The switches sat between the
       nodes and the elements and were nearly off near the squarer's threshold, so each switch's
       threshold set its bit's weight. The truncation rule then leaves residuals of up to 2.5
       steps, and R1's bound on the worst step fails.
     - serious
     - The elements are switched at their bottom plates by pfets with full gate drive, and each
       node keeps its own large and small element of every bit. A 128-code sweep with mismatch
       (tt, seed 1, eight amplifiers) gives 0.84 to 3.18 ps a code and no reversal.
     - trim_bank (trim_step at T1 and T33, every corner, CI); staircase (trim_residual and
       trim_residual_mismatch, CI)
   * - C6
     - The converter benches load every output pin with 10 fF, while the arbiter's output buffer
       and its block bench assume 20 fF of pin and back-end flip-flop, so decision_time is
       measured with the lighter load.
     - major
     - Not fixed here. The converter benches take 20 fF together with the faster hold latch
       that the decision-time work brings.
     - timing (decision_time, pending, CI)
   * - C7
     - The dummy coarse load on amplifier 31 ends in 3 fF, where an arbiter input measures
       3.86 fF, so amplifier 31's load differs from that of amplifiers 7, 15 and 23.
     - minor
     - Not fixed here. The dummy's output reaches amplifier 31 only through the buffer's
       gate-drain capacitance, and it is set to 3.9 fF with the next change to the folding block.
     - staircase and fold_group (group 7 in the own-step decks, CI)
   * - C8
     - While the sampler holds, an input change still reaches the held difference at 17 to 20%,
       because the sampling devices' wells sit on the node that follows the pin until the
       amplifiers decide. No bench exercised it, and it bears on SNDR near Nyquist.
     - major
     - Measured, not fixed: the sampler bench steps the pins during hold and gives 20.7, 21.6 and
       19.4% at tt, slow and fast with the low-threshold p gates (.ci/run of b1d1582; 18.0, 19.8 and
       16.1% with the regular gates). It is not what distorted the hold:
       an isolation gate clocked open during hold moved the hold-mode third harmonic by less than
       1 dB (C15 was the cause), and a linear feedthrough costs no SNDR (R28).
     - sampler_block (hold_feedthrough_pct, printed, CI)
   * - C9
     - The sampler bench's 32 stand-in amplifier inputs present 3.2 to 4.6 fF per hold input,
       where a vtamp input presents 4.8 to 5.0 fF, so the hold nodes are about 53 fF light at
       the slow corner and sampler_track reads optimistic.
     - major
     - The stand-ins are now the vtamp's own input quad, compensation pair, cascodes, tail and
       precharge with a MIM node, behind a copy of the array's clock tree, on the real taps. Against
       the real vtamp_array they agree within 2% (tt and slow, middle code). sampler_track,
       sampler_settle and ladder_settle then miss at corners where they had passed, and stand in
       the pending list.
     - sampler_block (every row, CI)
   * - C10
     - At cap_high the capacitors on a node add up to 77 fF at the extreme code before the off
       elements and the amplifier's own devices count, so the node passes 80 fF at the slow
       corner (84.6 fF at code 64 and 93.1 fF at code 127 on the reviewer's stand-in
       amplifier).
     - major
     - Not fixed here. The node is budgeted at cap_high and the extreme codes, the fixed
       capacitor shrinks and the length unit is set again.
     - none yet (a node-capacitance figure joins trim_bank)
   * - C11
     - With the kit's MIM mismatch a carry into bit k switches 4(k+1) elements, so the major
       carry spreads by 0.28 code (sigma). Over 32 amplifiers the worst step reaches about 1.6
       times the nominal, so a nominal 0.15 LSB step passes 0.25 LSB with a probability near
       0.33. trim_step judges the nominal bank only.
     - major
     - Not fixed here. The nominal step falls to about 0.125 LSB at the worst corner and
       amplifier, with the range checked again, and the worst mismatched step of all 32
       amplifiers is reported at every corner.
     - staircase (trim_residual_mismatch, pending, CI); trim_bank (nominal only, CI)
   * - C12
     - Truncation leaves a residual in [0, 1 step), so a worst step of 0.24 LSB, 0.05 LSB of
       second-read error and the plate state of C13 fill the 0.3 LSB budget of offset_trimmed
       with nothing left for the path fit.
     - major
     - Not fixed here. A half-step bias on one node would centre the residual on zero; the
       benches' residual rows then move with it.
     - linearity (offset_trimmed, pending, CI)
   * - C13
     - A plate switched off while its node is still precharging is lifted above vpwr and stays
       there for many cycles (2.1 V after 25 cycles at tt), so a code set by the logic reads 0.06
       to 0.11 code away from the same code applied as a pin from the operating point.
     - minor
     - Not fixed here. The trim register changes once the nodes are at vdd, or the pin benches
       apply each code through one preceding change at the same clock phase.
     - none yet
   * - C14
     - Lengths of 1 + 0.052 * 2^b um are off the 5 nm grid.
     - minor
     - The schematic's lengths are on the grid (1.055 to 4.305 um), and the sweeps that set them
       ran on those values.
     - trim_bank (CI)
   * - C15
     - The amplifiers' common source floats in track and only the input devices pull it up, so it
       ends at the peak that the hold nodes reached during the track phase, not at the held level.
       A moving input then draws a different charge from the hold nodes at the clock edge than a
       static one at the same level: 5.4 mV rms of error that no trim sees (-34 dBc at tt), which
       the plan had put on the pin's feedthrough.
     - serious
     - Fixed: a minimum pfet lifts cs to vpwr in track, and the compensation device is 1.05 um
       (C17). The .ci/run of b1d1582 gave 37.12 dB of sine SNDR at tt, sampler_settle met at every
       corner and trim_range met at every corner and sample (design notes, "The hold-mode error came
       from the amplifiers' common source").
     - staircase sine part (sine_sndr at tt, CI; make sine at slow and fast, README);
       sampler_block (sampler_settle, CI); linearity (trim_range, CI)
   * - C16
     - With cs starting from vpwr, the amplifier's nodes cross vdd/2 45 to 60 ps later at tt and 56
       to 92 ps later at the slow corner; in the .ci/run of 7ba3c4c decision_time went from 1.813
       to 1.888 ns and the staircase at 400 MS/s from 0 to 43 bad codes at tt.
     - major
     - Not fixed. With the 1.05 um compensation device of C17 the cost fell to 19 ps at tt and 28
       ps at slow (centre amplifier, stand-ins), and decision_time is 1.857 ns against 1.813 ns
       before the change (.ci/run of b1d1582); convert_400 has 18 bad codes. An nfet from vpwr
       driven by the clock's complement, which stops cs near vpwr less a threshold, would win back
       10 to 20 ps for a second clock pin on every amplifier; an nfet pull-up gated by the
       amplifier's own nodes fought the tail and was slower. The decision-time work takes it up.
     - timing (decision_time, pending, CI); staircase (convert_400, stretch, printed, CI)
   * - C17
     - With the cs precharge, a compensation device of 0.95 um left the hold nodes' common mode 23
       mV low 0.65 ns into evaluation at the fast corner (-14 and -6 mV at tt and slow), and the
       four-input stage turned it into untrimmed offsets that tilted with T_k: trim_range fell to
       -0.55 LSB at the fast corner with seed 1 (.ci/run of 7ba3c4c). The width had been set at tt
       and slow only.
     - serious
     - Fixed: 1.05 um, which keeps the common mode within 3 mV of the amplifier without the
       precharge at every corner (+7 to +9, +12 to +13 and +0.5 to +4 mV at tt, slow and fast);
       trim_range then has 1.33 and 3.20 LSB at the fast corner and at least 1.52 LSB everywhere
       (.ci/run of b1d1582; design notes, "The compensation width at the fast corner").
     - linearity (trim_range at every corner and sample, CI)
   * - C18
     - The power row left out the calibration logic, whose 286 registers took every clock edge
       after done: 1.46 mW, about 9 mW in all.
     - serious
     - Fixed: two integrated clock gates stop every register after done.
     - staircase (power, CI); logic (logic_bench, CI); fault_clock_gate
   * - C19
     - The README gave neither the output coding nor when a stepped input may change; a plausible
       decoder reads code 31 as 63.
     - major
     - Fixed in the README: "Output coding" and the stepped-input paragraph.
     - tests/test_table.py; sampler_block (hold_feedthrough_pct, printed, CI)
   * - C20
     - At the crossings fs_cold, fast_hot_low_vdd and slow_hot the sampler holds a full-scale
       difference up to 1.8% small (sampler_injection 7.07, 6.95 and 3.82 mV against 3.1 mV), and
       sampler_cal is 3.59 mV at fs_cold: the half-size dummies take back more than the
       low-threshold p switch's level-dependent channel charge, by 1.4 to 7.3 mV at +-0.2 V a side
       across the seven corners of a diagnostic deck.
     - minor
     - Not fixed; listed (crossed_corners in the pending list). A gain common to both modes is
       trimmed out with the offsets, and the whole converter gave 0 bad codes at fs_cold and
       fast_hot_low_vdd (make crossed-staircase). The dummy width alone cannot mend it: 24, 25
       and 26 um leave the same 5.9 mV spread across the corners (design notes, "The sampler at
       the crossed corners").
     - make crossed (sampler_injection and sampler_cal at every crossing, outside CI)
   * - C21
     - At sf_cold the sampling gate's conductance dips to 5.4 mS at 1.0 to 1.05 V (7.5 and 8.3 mS
       at 0.9 and 1.3 V), sampler_hd3 is -40.2 dBc (-43.6 dBc at slow_hot), and the whole
       converter's sine near Nyquist gives 32.34 dB with -39.2 dBc of third harmonic, under the
       33 dB that sine_sndr holds at tt.
     - major
     - Not fixed; listed (crossed_corners in the pending list). It is not the slow corner's loss
       (R19; 31.94 dB there with the held difference at -47.3 dBc 20 ps after the edge): at
       sf_cold the held difference already carries -40.5 dBc 20 ps after the edge, in track, so
       the cure is the sampling gate's n device or its drive, judged on the sine at sf_cold.
       A first attempt on the isolation gate's threshold and size met sampler_hd3 at sf_cold
       (down to -47.9 dBc) only with sampler_injection missing there and at the slow corner, and
       a low-threshold n alone missed sampler_hd3 at the slow corner, so none was kept (design
       notes, "The isolation gate at the crossed corners").
     - make crossed (sampler_hd3 at every crossing); make crossed-staircase CROSSING=sf_cold (the
       sine's SNDR, outside CI)
   * - R19
     - Near Nyquist the converter distorts: a 123 MHz sine gives 30.7 dB of SNDR at tt and 27.6 dB
       at the slow corner, with the held difference at -42 and -36 dBc 20 ps after the edge, worse
       in hold, and a common mode at twice the input frequency that the four-input stage turns into
       an odd error.
     - serious
     - Fixed at tt and fast, not yet at slow. The hold-mode part was the amplifiers' common
       source (C15, with C17), not the pin;
       the track-mode part at the slow corner was the gates' p devices, now low-threshold (design
       notes, "Track mode at the slow corner: low-threshold p devices"). The .ci/run of b1d1582
       gave 37.12 dB at tt and sampler_hd3 met at every corner (-46.7, -46.4 and -68.3 dBc); make
       sine gave 31.94 dB at slow, short of 33 dB, and 37.09 dB at fast (README; 33.44 dB at slow with
       0.95 um compensation devices). The bootstrapped sampler before
       it loaded the calibration path and was not kept.
     - sampler_block (sampler_hd3 at every corner, CI); staircase sine part (sine_sndr at tt, CI,
       and make sine at the slow and fast corners, recorded in the README)
   * - R20
     - The path bench's codes come from pin readings and a step from another netlist, so the
       calibration path's own error is hidden and T1 to T7 end 0.7 to 3.4 LSB off at the slow corner.
     - serious
     - Not fixed here. The linearity bench takes its codes from tied cycles and the logic's rule in
       the next cut.
     - linearity (offset_trimmed, pending, CI); tied_pin is not built yet
   * - R21
     - The decision path takes 1.813 ns at the slow corner against 1.6 ns, with 10 fF pin loads and
       no stage table.
     - major
     - Not fixed here (20 fF pin loads and a stage table come with the decision-time work).
     - timing (decision_time, pending, CI)
   * - R22
     - At 400 MS/s the transfer stretches by about 4%, and convert_400 passes on its one-code
       tolerance.
     - major
     - Not fixed here.
     - staircase (convert_400, stretch, CI); the signed code error at 400 MS/s is not printed yet
   * - R23
     - CI's time is set by how many sessions share the machine (9 to 25 CPU seconds a cycle).
     - major
     - The cost of a converter cycle is measured against the sessions running at once
       (``make cost``), and the sessions are capped where more stop paying.
     - README CI table from the final CI run; ci_budget in the pending list while it does not hold
   * - R24
     - The model's SNDR at the slow and fast corners would have no hold-mode term.
     - serious
     - Not fixed here: the model and the linearity bench's hold-path decks are not built yet.
     - none yet (model rows pending)
   * - R25
     - Calibration and conversion see different impedances behind the sampling gate, so an
       amplifier trimmed in calibration sits off in conversion.
     - serious
     - Not fixed yet. The wider low-threshold sampling gates, kept for R19, made it worse (1.89,
       3.15 and 2.10 mV at tt, slow and fast in the .ci/run of b1d1582, against 1.81, 0.43 and 0.76
       mV). The miss is in the reading 20 ps after the edge and odd in the level; 0.65 ns after it
       the modes agree within 0.94 mV at every corner (design notes, "Where sampler_modes misses").
       A calibration gate of 48 um n
       and 64 um low-threshold p did not bring the modes together and slowed the track phase
       (design notes). The bootstrapped attempt showed the other half of the case: any charge the
       sampler takes from calp every cycle flows through the tap mux in calibration.
     - sampler_block (sampler_modes at every corner, CI); tied_pin in linearity is not built yet
   * - R26
     - The CI budget did not close with a sine of 250 cycles in one transient.
     - serious
     - The sine runs inside the staircase bench at tt on its own codes, split into one coherent
       chunk per worker with two warm-up cycles each.
     - README CI table; ci_budget in the pending list while it does not hold
   * - R27
     - Readings 2 and 4 LSB from a tie cannot set a code.
     - serious
     - The staircase sets and checks every code at the amplifier's own tap (refine and check
       passes). The linearity bench follows in the next cut.
     - staircase (trim_residual, CI); linearity not yet
   * - R28
     - The hold-mode budget measured a harmless linear feedthrough.
     - major
     - Hold mode is judged on the residual after a linear fit against the input and its slope at
       the edge, at the decision instant of the amplifier nearest balance.
     - staircase sine part (sine_hold_hd3_decision_dbc, printed at tt, CI)
   * - R29
     - The discharge stage was budgeted at the outer amplifiers, while the slowest are at the
       centre.
     - minor
     - Not fixed here; the stage table at T31 to T33 comes with the decision-time work.
     - timing (decision_time at T31 to T33, CI); the stage table is not built yet
