Design review
=============

The plan was reviewed before design by reviewers who had no part in it (R1 to R9), and a second
reading of the plan found four more cases (C1 to C4). Each row gives the failing case, its
severity, what the design does about it and the test or run that covers it. "CI" marks a check that
runs in every CI run; the others are make targets whose results are recorded in the README.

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
     - Trim step near 0.15 LSB (1.2 ps at tt). Every bench sets codes with the calibration rule
       (``kanfold.calibration.search``: sign, then six magnitude bits, truncation), never the
       nearest code.
     - linearity (offset_trimmed, CI); tests/test_calibration.py (truncation known answers, CI)
   * - R2
     - The outer amplifiers and the cap corners set the step: at T1 one gate per side is below
       threshold and cap_high makes the unit 3.46 fF.
     - serious
     - vcm raised to 1.1 V so that every input gate keeps overdrive at the slow corner; the step
       is measured for every amplifier at every corner and the bank is sized from the worst.
     - linearity (trim_range, step of every amplifier at tt, slow and fast, CI); timing (T1 and
       T63 among its transitions, CI)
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
     - One ngspice process per worker in pipe mode, expanded once; one code-0 pass and one probe
       pass; two to four workers per run. The CPU seconds per conversion are printed by every
       converter bench.
     - CI run time and cpu_s_per_conversion recorded in the README
   * - R7
     - Both nodes swing fully every cycle; a fixed bank load breaks the power row.
     - major
     - Nodes near 50 fF; an unused bank element floats behind its switch.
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
     - vcm is 1.1 V, so the lowest gate (0.9 V) keeps overdrive at the slow corner, and the
       staircase prints the smallest separation of the folded edges away from their
       transitions.
     - staircase (fold_separation_min_ps at every corner, CI). The first CI run gives 0.034 ps at
       tt, so the case holds on the transistors; it is open in the pending list (fold_separation)
       and is one cause of the missed convert_typical row.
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
