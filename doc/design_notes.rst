Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was kept. Figures name the run that showed them.

Hold nodes droop when the amplifiers fire
-----------------------------------------

With a plain clocked tail, the hold nodes fell by 370 mV within 0.4 ns of the clock edge (32
amplifiers sharing ideal-switch hold nodes, tt). The hold nodes are almost all gate capacitance of
the input devices, and when the tail pulls the common source down, each input channel draws about
3 fC from its floating gate. The taps are held by the ladder and do not move, so the four-input
balance is lost and the lowest gates go below threshold. Each amplifier now carries a half-size
device on each hold node whose source and drain are the amplifier's clock. Its channel vanishes as
the input channels form and returns the charge. The droop at the decision time is now 26 mV in the
same run, and what remains is trimmed, because calibration samples through the same switch.

Sign flip of the trim bank moved the zero
-----------------------------------------

Changing the sign bit at magnitude 0 moved the amplifier's time difference by 4.4 ps (tt, single
amplifier), a dead zone of about 7 mV that the sign-first search would leave as residual offset.
Bank b had one element fewer than bank a, so the bank steered to a side loaded it by one more
floating element. Bit 5 now has a partner in bank b like every other bit. The jump fell to 1.3 ps
in the same run, of which one step is the bit itself.

Trim range too small for the mismatch
-------------------------------------

With a 0.10 fF least step the full range was about +-30 ps at the amplifier outputs, while 20
mismatch draws of one amplifier (tt, seeds 1 to 20) gave a standard deviation of 8.3 ps and a worst
of 23.6 ps. Every element difference was doubled. The step is now about 1.2 ps (0.15 LSB) and the
range about +-60 ps.

Supply net renamed by ngspice
-----------------------------

A deck whose converter instance line carried a node named vdd simulated with every block
unpowered: ngspice's parameter expansion rewrote the node to ``{vdd}`` on subcircuit lines with
more than about 100 nodes, because the corner header defines a parameter vdd. All blocks and
benches now name the supply nets vpwr and vgnd.

Netlist expansion takes 90 seconds
----------------------------------

Expanding the kit's device subcircuits grows with the square of their count (7 s for 500 MOSFETs,
25 s for 1,000, 96 s for 2,000), so every ngspice start on the whole converter cost about 90 s
before its first time point. The converter benches now keep one ngspice process per worker in pipe
mode and stop, alter and resume a single transient, so each worker expands the netlist once.

Folding paths skewed by 80 ps
-----------------------------

In the first whole-converter run (tt, no trim) every tied amplifier reached its arbiter with side b
80 to 95 ps ahead. The a path (late selection, then early) ran through a NOR with a series pmos pair
and a NOR with one 0.5 um nmos, the b path through parallel devices and a stack whose lower device
was already on. The delay of a series stack also depended on which input came last. Every stack is
now built twice with its inputs in both orders, and the second-level NOR's nmos grew to 0.8 um. An
idealized folding run with 0.4 ns input ramps gives -5.4 ps at T1 and +1.5 ps at T17 (tt).

Calibration pins changed while the amplifiers decided
-----------------------------------------------------

Two workers that tied the same amplifier in the same cycle disagreed by 9 ps (tt, no mismatch),
because their next cycles differed: tap_sel changed 0.3 ns after the rising edge, and the tap
mux's charge kicked the ladder taps while the amplifiers were still deciding. The calibration pins
now change 0.3 ns after the falling edge, as they would from flip-flops on that edge, and the input
steps 0.1 ns before it. Every worker's draw is compared at the start of each run.

Arbiter hold latch
------------------

A ratioed hold latch of 20 transistors (clocked pmos stacks against a cross-coupled pair) lifted
its node to only 0.36 V at tt and stuck at the slow corner. The latch is now a pair of clock-gated
OAI21 gates with no ratio, 23 transistors in all. The first version of it took 412 ps to decide a
2 ps difference at the slow corner; wider NAND nmos with the inputs at the bottom of each stack
brought it to 333 ps (arbiter_block, slow). A hold-flip check that only skewed the returning inputs
by up to 100 ps could not fail, because this NAND pair does not flip within that skew; skews of
200 and 400 ps were added, and an ungated latch then shows 4 flips.

Coarse time steps hid the amplifier's time difference
-----------------------------------------------------

With a 100 ps ceiling on the time step, a tied amplifier whose outputs moved 8.8 ps apart under trim
moved its arbiter inputs by only 0.5 ps, and decisions at +-1 LSB flipped from cycle to cycle (tt).
The integrator took 20 to 60 ps steps through the folding gates' edges, where the local truncation
test passed. With a 20 ps ceiling the same run gives 3.5 ps per LSB at the arbiter inputs and
decisions that follow the input. Coarser settings (50 ps, or 100 ps with trtol 1 or 3) left 1 to 5 ps
of cycle-to-cycle scatter. Every converter bench now runs with a 20 ps ceiling.

The trim probe seemed to trim the wrong way
-------------------------------------------

With all amplifiers of a worker probed at once, some amplifiers' time differences moved away from
zero (tt, no mismatch). Amplifiers couple through the shared hold nodes: a trimmed amplifier
discharges later, its input drains kick the hold nodes later, and every other amplifier near its own
transition sees that. Changing only the other amplifiers' codes by 16 moved amplifier 26 by 3.7 ps at
its outputs. The probe pass now sets every amplifier near its expected code at once, so it sees
nearly the final loading, and the code is taken from the line through the probe with the nominal
step. The difference between the code-0 and probe passes is printed but not used.

Sessions killed for memory
--------------------------

A converter session holds about 2.5 GB, and signoff starts every bench run at once. Twelve sessions
on a 24 GB machine were killed by the kernel. Each bench run now takes all the ngspice slots it needs
at once from a machine-wide set sized by memory and cores, and waits while another run holds them.

HSPICE compatibility mode
-------------------------

signoff's start-up file sets ngbehavior=hsa, which expands the converter's netlist in 3 s instead of
90 s but made a converter cycle take 30 s instead of 17 s with the default sparse solver (tt, seven
cycles). With ``.options klu`` in the deck the same start-up file no longer slows the cycles, so the
converter sessions now read signoff's own start-up file. A converter deck of the second cut sets up
in 19 s (tt, 3,000 MOSFETs).

Untrimmed transitions too far for a two-point fit
-------------------------------------------------

The decision-time bench first fitted each transition from inputs 0.5 LSB either side of T_k. At the
slow corner T1's untrimmed zero lay 6.4 LSB away, 5.9 spans outside the points, which the zero fit
refuses. The fit now uses inputs 6 and 2 LSB either side.

The first cut does not yet convert at the typical corner
--------------------------------------------------------

The first whole-converter run through signoff (staircase, tt, schematic) gave 39 bad codes of 68 at
250 MS/s and 35 at 400 MS/s. Codes follow the input over most of the range, but codes 17 to 30 read
18, codes 31 to 39 give fine words with a hole in the thermometer (0011111100111111), and the top
codes read up to 3 low. Three causes show in the same run, and none is fixed yet.

- The folded edges of different amplifiers coincide away from their transitions: the smallest time
  difference at a fine arbiter 4 LSB or more from its nearest transition is 0.03 ps. Two amplifiers'
  late edges reach the same gate within a fraction of a picosecond, so the gate's selection decides
  nothing. This is the second review case (C2) seen on the transistors.
- The amplifiers couple through the shared hold nodes, so each amplifier's transition moves with
  every other amplifier's trim code (3.7 ps at one amplifier's outputs for a change of 16 on 14
  others). The probe pass of a mismatch sample moved some amplifiers away from zero, and the tied pass
  after trim in the linearity bench found larger time differences than before trim.
- The codes come from the nominal step of 0.45 ps per code at the arbiter inputs, while the probe pass
  moved the tied amplifiers by about 1 ps per code, own trim and coupling together, so the correction
  overshoots.

Each is an architecture change (hold-node isolation, folding margins, the calibration's treatment of
the coupling), so the row stays in the pending list with its figure until the next design cut.

Squared edges exposed a skew of the b path
------------------------------------------

With the squarers in place, every amplifier of fold group 0 reached its arbiter 27 to 37 ps off
balance, always with the a side early (fold_group, tt, no mismatch, trim at 64). The a path ends in
a NOR whose falling edge has one 1 um nmos, while the b path ends in a NAND whose two stacks of
0.5 um nmos in series act like one 0.5 um device. With slow ramps the gates blended their inputs and
hid the difference; with sharp inputs the b path was simply slower. The NAND's nmos are now 1 um,
and the same run gives 0.7 to 5 ps. The doubled stacks stay, so the delay still does not depend on
which input arrives last.

Trim step collapsed at the slow corner
--------------------------------------

With 0.5 um pmos switches the step at the arbiter was 0.41 to 0.49 ps a code at the slow corner
against 1.1 to 1.2 ps at tt (fold_group, group 0). The switch's source follows the falling node, so
its resistance rises during the discharge, and at ss and -40 C the larger elements lagged the node
and stopped loading it. The switches were widened to 1.5 um, which gave 0.93 to 1.17 ps a code at
the slow corner.

The bank's most significant bit went the wrong way
--------------------------------------------------

The first linearity run with the constant-load bank (tt, no mismatch) left amplifiers trimmed to
code 62 or 63 up to 0.34 LSB off, while those at 64 and above ended within 0.1 LSB. Codes 63 and 64
of one amplifier in the fold-group deck gave -2.4 and +3.2 ps, a jump of 5.6 ps the wrong way where
one step of 1.7 ps was due. Every switch was 1.5 um wide, so the 10 fF element of the top bit sat
behind the same resistance as the 5 fF elements and counted for less than the six lower bits that
replace it. Each switch is now as wide as its element's share of 1.5 um per 4.95 fF, so every
element has the same time constant. The same deck then gives 1.7 ps steps across the middle code at
tt, 1.2 to 1.4 ps at the slow corner and 1.1 to 1.4 ps at the fast one, all monotonic.

Time-step ceiling
-----------------

The fold-group deck (tt, 22 swept inputs and 8 tied cycles, with the bank of 1.5 um switches) was
run with ceilings of 5, 10, 12, 15, 20 and 40 ps. Against 5 ps the largest error in an arbiter time
difference was 0.23, 0.47, 1.0, 1.5 and 7.3 ps. Within 40 ps of balance, which covers the inputs
within about 3 LSB of a transition where decisions and fits are made, it was 0.15, 0.19, 0.39, 1.18
and 6.0 ps. 0.05 LSB is about 0.6 ps at 12 ps per LSB, so 15 ps is the coarsest ceiling that holds
it near every transition; 12 ps would be needed to hold it for the large differences midway between
transitions too, which decide nothing. ``bypass=1`` cut the CPU time of the same run by 18%, moved
the differences near a transition by at most 0.17 ps (0.39 ps from the 5 ps run) and the others by
at most 0.55 ps. A converter cycle then takes about 300 time points.

Pipe-mode sessions kept
-----------------------

A converter deck now sets up in 19 s, and a cycle costs 28 to 40 CPU seconds depending on how many
sessions share the machine. A batch run for every pass would repeat the setup and two warm-up cycles
for each of the three tied passes and the ramp, about 4 minutes a worker, so the converter benches
keep one session per worker and alter the trims between passes. A session holds 2.8 GB, so the
machine-wide slots stay too.

Readings after a jump of the tap mux
------------------------------------

A first run of the staircase flow with short passes read amplifier 16 at 65.9 ps in the probe pass,
where its step predicted about 1 ps, and the check pass of the same amplifier then disagreed by
100 ps with both. Each of those tied cycles came right after the tap mux had jumped 24 to 62 LSB,
and one track phase did not settle the sampler through the mux. Every tied segment now repeats its
first tap once before it is read, and the ties of the middle-code pass run in order within each
worker, so that later jumps are 2 to 8 LSB.

Decision bench shifted the input the wrong way
----------------------------------------------

The decision-time bench could never toggle the bit at T1 at the slow corner. Its offset sources run
from the bench source to the pin resistor, so the pin sees the source less the offset, and the bench
applied the fitted shift with the opposite sign, twice the shift away from the transition (29 mV at
T1). The sign is fixed and a unit test holds it. The zero is also refitted over +-1 LSB before the
toggles, because the first fit spans 12 LSB.

CPU time counted more than once
-------------------------------

The first staircase run of this cut printed 60 CPU seconds a cycle, against 25 to 28 s for the same
deck run alone while other runs shared the machine. Each worker took its CPU time as the growth of
the children's total while its session ran, and sessions of one bench end in the same process, so a
worker that closed later also counted every session that had closed before it. The first cut's
figures of 25 to 33 s a cycle carried the same error. Each session now reads its own CPU time when it
ends (``os.wait4``).

Residual of a single amplifier above one step
---------------------------------------------

With the middle-code pass tied at every fourth amplifier, the first staircase run of this cut (tt)
placed the probe codes up to 11 codes from the final ones, and one amplifier's check-pass residual
came out at 1.24 steps, the others between 0.05 and 0.99. The probe then leaves the others farther
from their final codes than the rule assumes, and the coupling through the hold nodes moved tied
amplifiers by up to 1.0 ps between the probe and check passes. Tying every second amplifier in the
middle-code pass (the stopped CI run) did not bring the residuals inside the bound with mismatch (see
below) and cost eight cycles a run, so the pass ties every fourth amplifier again.

Converter sessions kept every node
----------------------------------

The first CI run of this cut lost two staircase runs to the kernel's out-of-memory killer: the
converter sessions grew from 2.5 GB to 4.3 GB over 45 cycles. The benches delete the last stop
condition with ``delete all`` before each stop, and in ngspice that also deletes the save list, so
the transient started without one and stored every node of the converter at every time point. A
fold-group session in pipe mode grew by 8.7 kB a time point with and without its save command, and by
nothing once the save list was given again after ``delete all``. The benches now give it there, and a
converter session stays at 2.5 GB (tt, three cycles). Giving the transient a print step of 1 ns
instead of 15 ps, with the 15 ps ceiling as its own argument, also keeps ngspice from sizing its
first allocation for every node by the print step.

Trim residuals outside one step
-------------------------------

The rule's residuals stay inside [0, 1 step) only where the probe pass already holds nearly the final
codes. With mismatch (tt, seed 2, stopped CI run, every second amplifier tied in the middle-code
pass) the probe codes lay up to 7 codes from the final ones, yet tied amplifiers moved by up to 8.8 ps
between the probe and check passes and 17 of 32 residuals fell outside the bound (-4.1 to 2.5 steps).
At the slow corner, with every fourth amplifier tied, the probe codes lay up to 43 codes away and the
moves reached 24 ps. The
converter still converted with no bad code. A third tied pass cost 32 converter cycles a run, which CI
could not afford, so the check now reads each amplifier on the ramp, halfway between the two code
centres around its transition. Through the input path the residuals differ from the tied ones by
about a step at the fast corner (19 of 32 outside, against 2 tied). Both rows stay in the pending
list. A second probe pass at the probe codes, or a longer middle-code pass, is the next attempt.

The ramp does not measure what the row names, a difference at the amplifier's own tap, and at the
slow corner the ramp readings lay 14 to 19 steps from the tied ones. The staircase therefore went
back to tied passes, three of them after the middle-code pass. The probe pass places every code, the
refine pass repeats the logic's search with the others at their new codes (a code moves only where
its residual has left [0, 1 step)), and the check pass counts the residuals. The bench prints the
largest move of each kind (tied_move_max_ps from probe to refine, check_move_max_ps from refine to
check). At tt the refine pass moved 2 codes and the check pass found every residual inside the bound
(0.05 to 0.99 steps, CI rehearsal of this version).

Trim steps with mismatch
------------------------

The same rehearsal left 14 of 32 residuals outside the bound with either mismatch seed at tt, and the
passes' own readings show why. Between refine and check, every amplifier whose own code stayed put
moved by at most 0.15 ps, so the amplifiers no longer couple through the hold nodes in any way that
matters. Every large move belongs to an amplifier whose own code changed, and it follows the codes
it crossed. With seed 2, amplifier 31 went from code 31 to 32 (five bits carried) and moved 6.2 ps
for that one code, amplifier 19 went from 70 to 72 and moved 0.1 ps for both codes, and with seed 1
amplifier 1 moved 3.6 ps for a change of its least significant bit alone. Without mismatch the same
passes moved no amplifier by more than 1.0 ps over changes of up to 11 codes. The bank's steps are
therefore far from uniform once its devices mismatch. Each bit's weight is the small difference of
two elements of nearly equal size, and each element is reached through its own pmos switch, whose
resistance near the end of the discharge varies from device to device by as much as that
difference. The largest single step, 6.2 ps, is 3.4 times the amplifier's mean step of about
0.1 LSB, so about 0.3 LSB, over the 0.25 LSB bound on the worst step that the truncation rule needs. This is a circuit fault of the bank and belongs to the
mismatch work: the weights of the low bits must not rest on the difference of two large switched
elements, and the carries need a unary segment or a step check at cap_high and cap_low.

Trim switches in series with the nodes
--------------------------------------

A sweep of all 128 codes found the cause of the uneven steps. It was made with a deck like that of
the trim_bank bench, run outside signoff on eight amplifiers with every input and tap at 1.1 V, 5 fF
on each squarer output, and every code held three cycles and read on the third (tt). With mismatch
(seed 1) the bank of the previous cut stepped between -5.3 and 6.6 ps a code against a mean of
1.8 ps, 3.8 steps short and 2.6 steps long at its carries, and the same deck
with ideal capacitors in place of the MIM elements kept the same spread. The kit's MIM mismatch is
0.47% over the square root of the area, about 0.01 fF for a 1 x 1 um element, so the capacitors were
never the cause. The switches were. Each one sat between a node and its element, with its bulk at
vpwr and its source on the falling node, so near the squarer's threshold it was nearly off, and each
switch's threshold decided how much of its element still followed the node. The same effect had
earlier collapsed the step at the slow corner and turned the top bit the wrong way.

The switches now sit at the elements' bottom plates, where a pfet holds the plate at vpwr with
1.8 V of gate drive whatever the node does, and each node keeps its own large and small element of
every bit. The same sweep of the final bank (seed 1, eight amplifiers) gives steps of 0.84 to
3.18 ps, within -0.55 and +0.79 steps of the mean, with no reversal. Scaling each
switch with its own element made the top bit 3.5% heavy, because the large element's wider switch
put more junction in series with it when off. Equal switches for both elements of a pair cancel the
junctions, and widening them with the pair's total keeps every pair's lag alike. The lengths were
then set from the nominal sweeps at the three corners, which give carries within -0.29 and +0.24
steps at tt, -0.37 and +0.48 at the slow corner and -0.60 and +0.26 at the fast one.

A plate left floating keeps the charge it had when its switch opened. The logic changes the code
just after the falling edge, while the node is still precharging, so the first evaluation after a
change of the top bit reads off by up to 1.6 ps at tt and 7.3 ps at the slow corner, and the second
by 0.2 and 0.6 ps (trim_bank, codes 63 to 64 and 15 to 16). The own-step decks now hold each code
for two cycles and read the second, every tied segment of the converter benches already repeats its
first cycle, and the logic decides each bit by a majority of three conversions.

Slower decisions with the bottom-plate bank
-------------------------------------------

The CI rehearsal of the bottom-plate bank (commit 799a827, stopped before its last staircase run)
met trim_range at every corner and both samples and brought the mismatch residuals from 14 to 1
with seed 1, but decision_time rose from 1.624 to 1.813 ns at the slow corner and the smallest
path gain fell from 1.06 to 0.64 ps/mV at tt. At tt the squared edge of a lone amplifier came 40 ps
earlier than with the old bank (sweeps of one amplifier alone, code 64), and the slow corner has not yet been
compared in the same deck. The likely cause, not yet confirmed by a run, is the kit's cap_high: it
adds 11.5% to the MIM's area capacitance and 0.095 um to each dimension of an element, which grows a
1 x 1 um element by about a third, and most of each node's 70 fF is now MIM (design review C10).
The fixed capacitor is the part to cut, once the node is budgeted at cap_high.
offset_trimmed also grew at the slow and fast corners (3.36 and 1.79 LSB at worst), with the
amplifiers at T1 to T7 ending below their transitions. That is not explained yet and stays with
the row in the pending list.

Path fits from two points
-------------------------

The linearity bench reads every amplifier at two inputs, 1 and 3 LSB either side of its transition.
Without mismatch (tt) the trimmed offsets came out within -0.17 to 0.03 LSB, but with mismatch the
amplifiers whose untrimmed zero lay 1 LSB or more away ended up to 0.64 LSB off after trim (seed 2,
tt) and 0.99 LSB off (seed 1, slow corner, an amplifier that started at +1.48 LSB). The line through two points 4 LSB apart
bends with the amplifier's curve, and its error grows with the distance of the zero from the inner
point. Inputs at every even transition, which put points 1 LSB either side of every amplifier, are
the next attempt.

Staircase runs starved of memory slots
--------------------------------------

In the CI rehearsal of the refine pass, signoff started all five staircase runs and three linearity
runs at once. Two staircase runs waited 55 and 63 minutes for their two memory slots, because every
slot that came free was taken at once by a linearity run that needed only one, and the last hour ran
four sessions on eight cores. The whole run took 99.8 minutes. A plain first-come queue, tried next,
was worse: the tt staircase, the longest run, came fourth and would have waited for a whole staircase
run with one slot idle. Runs now register when they start, before their own-step decks, and take
slots by weight (the converter cycles of their longest session), heaviest first. The linearity bench
runs on two workers again, so that every converter bench but the timing bench takes two slots and no
pair of slots is split. The sessions' largest resident size in that run was 2.56 GB, so the slots are
sized at 2.6 GiB and this machine holds eight. With both changes the same run of commit 59e9314 took
75.8 minutes: the tt staircase started first, four staircase runs shared the eight slots, and the
fifth followed the first to end.

A bootstrapped sampler that broke calibration at the slow corner
------------------------------------------------------------------

A 128-sample coherent sine at 123 MHz and -0.45 dBFS through the sampler, the ladder and stand-in
hold loads (a deck run outside signoff, held difference read 20 ps after the clock edge) reproduced
the review's track-mode figures with the transmission-gate sampler: -44.5 dBc at tt and -35.6 dBc at
the slow corner, with a track time constant of 301 ps there. Replacing the sampling gate alone by a
bootstrapped nmos left -41.7 dBc at the slow corner, and the node behind it already carried
-41.8 dBc: the static isolation gate, whose nmos is off above 1.1 V at 1.71 V and -40 C, was then
the larger part. With both switches bootstrapped (gate a constant 0.8 vdd above the input in track),
the isolation switch clocked so that it opens in hold and stays open in calibration, and a
bootstrapped dummy, the same deck gave -69.2, -65.3 and -78.7 dBc at tt, slow and fast, time
constants of 59 to 66 ps, and 0.3 to 0.5 mV of common mode at twice the input frequency where the
gates left 2.7 to 9.7 mV. The netlist of that sampler is kept as a patch beside these notes
(doc/attempts/bootstrapped_sampler.patch); it is not in the converter.

Getting there met four failures. The first bootstrap took 0.5 ns to lift its gate at the slow corner
and swung its bottom plate to -0.33 V at every turn-on, because the pfet that holds the top-plate
switch off was gated by the switch's gate alone and emptied the capacitor while the turn-on pulled
its gate down; a second pfet in series, gated by the turn-on phase, fixed it. A bare 20 um switch put
a -114 mV common-mode step and -5.4% of gain error on the hold nodes (290 fF linear load, tt), since
its gate falls from the input plus the boost to 0 and its overlap couples a part proportional to the
input. Plain dummies with cross-coupled MIM capacitors tuned at tt gave +3.2% at the slow corner and
-2.0% at the fast one, because a plain dummy's channel depends on vdd - vin - Vt. A bootstrapped
dummy of 0.85 of the switch, whose gate rises by the input plus the boost as the switch's gate
falls, cancelled both parts at every corner: with the real vtamp_array in precharge as load (a deck
run outside signoff) the held difference 0.5 ns after the edge was within 2.3, 4.2 and 2.0 mV of a
full-scale input at tt, slow and fast, with a common-mode step of +13 mV. Its bottom plate first came
from the pin, which left calibration 23 mV off at T1 (slow corner), because the pin is not the level
being sampled in calibration; from calp instead, it pulled the floating calp from 1.1 to 0.66 V
until the isolation switch was made to open eight stages after ck. Last, at 400 MS/s the isolation
switch's 2 um top-plate pfet recharged its capacitor only to 1.36 V in a 1.25 ns hold at the slow
corner (6.3 mV of settling error); 6 um devices gave 0.03 mV.

The whole converter then failed at the slow corner: the staircase gave 25 bad codes, codes from 22
to 86, residuals up to 3.2 steps and 95 ps of untrimmed difference (staircase at slow, no mismatch,
run outside CI), while the fast corner gave none. The bootstrap capacitors' bottom plates take about
650 fC from calp every cycle, about 160 uA a side at 250 MS/s. In conversion the pin supplies it; in
calibration it flows through the tap mux, the calibration gate and the ladder, and calp sat 80 mV
below the taps through the whole track phase at the slow corner (held difference 3.4 mV off at T1
and T31 as well). The four-input stage turns that common-mode error into a transition shift that
grows with T_k, so every amplifier was trimmed against a shift that conversion never sees. The
sampler of the previous cut stays in the converter. A bootstrapped sampler has to take its plate
charge from something other than the calibration path (for instance plates lifted from the
reference pins before they touch calp) before it can replace it.

Sampler bench loads that were too light
---------------------------------------

The first sampler bench hung 32 copies of one 3 um nfet on each hold node, with fixed pulses on their
drains and sources. Rebuilt from the vtamp's own input quad, compensation pair, cascodes, tail and
precharge, behind a copy of the array's clock tree, the stand-ins agree with the real vtamp_array
within 2% (tt and slow, middle code), and three rows that had passed now miss (.ci/run of 7ba81bc):
the track time constant is 100.6 ps at tt and 383.6 ps at the slow corner, the 400 MS/s settling
error 2.30, 8.62 and 1.63 mV, and the taps still carry 2.61, 3.65 and 1.84 mV of the amplifiers'
precharge and evaluation kick at the next sample. With the stand-ins held in precharge the tap
residual is 0.002 mV, so the kick is the amplifiers' own and not the ladder's settling. The rows stand
in the pending list with these figures.

The hold-mode error came from the amplifiers' common source
-------------------------------------------------------------

In the second cut the held difference's third harmonic grew from -43 dBc 20 ps after the sampling
edge to -37 dBc at the decision instant (tt, 123 MHz, sampler bench), and the plan put that
hold-mode part on the pin still moving under the sampling switches' wells. Two probes did not bear
that out (decks run outside signoff, tt and slow): an isolation gate clocked open during hold, so
that the pin could no longer reach calp, moved the figure by less than 1 dB, and the dummies' wells
moved from calp onto the hold nodes changed nothing. The raw figure also holds the static droop,
which the calibration trims. A 9.8 MHz sine through the same deck gives that static part as a
function of the input; subtracted from the 123 MHz samples, with a linear fit against the input and
its slope, what remains is what no trim can see. It was 2.0 mV rms (-43 dBc) 20 and 60 ps after the
edge and 5.4 mV rms (-34 dBc, with 6.2 mV of common mode at twice the input frequency) from 180 ps
on, once the stand-in amplifiers fire (their clock crosses vdd/2 130 ps after the edge at tt). With
the stand-ins held in precharge it stayed at 1.4 mV. A stepped input with the same 128 levels,
constant through each track phase and alternating as the sine's samples do, left 0.05 mV: nothing
carries over from the previous cycle, and the error comes from what the input does during the
track phase.

The amplifiers' common source cs floats in track, and the input devices can only pull it up, so it
ends near the highest level that the hold nodes reached during the track phase less a threshold,
not near the held level. Between the moving and the stepped input, cs of the centre amplifier
differed by 40 mV rms at the edge. When the tail pulls cs down, the charge that each input device
draws from its hold node depends on where cs started. A long nfet from cs to ground as a follower
load (3 to 7 uA) halved the common-mode part but left -35.7 dBc, and was not kept. A minimum pfet
that lifts cs to vpwr in track, so that every input device is off until the tail turns on, took the
dynamic error to 1.3 mV rms (-45 dBc) at tt with the old sampler and the 0.75 um compensation, and the whole converter's sine at
tt, still with the old sampler, from 30.57 to 37.04 dB (staircase at tt outside CI; third harmonic of
the codes -48.3 dBc). The overlap of cs falling from
vpwr draws about 1 fC more from each hold node, and the hold nodes' common mode fell by 61 mV at tt
0.65 ns into evaluation; the compensation device went from 0.75 to 0.95 um (1.0 um left +3 and +21
mV at tt and slow, 1.25 um +66 and +78 mV); 0.95 um was interpolated from those runs, not simulated, and the fast corner
was not run. With the low-threshold sampler below as well, the 400 MS/s settling error went from 2.2,
8.0 and 1.6 mV to 0.14, 0.89 and 0.17 mV at tt, slow and fast (sampler_settle); the cs change alone
was not run on that row.

It has a cost. With cs starting at vpwr the tail must first pull it down to a threshold below the
gates, and the amplifier's nodes cross vdd/2 45 ps (centre amplifier) to 60 ps (outer amplifier, slow
side) later at tt and 56 to 92 ps later at the slow corner (stand-ins in the sampler bench); a pfet of
0.5 um length, which fights the tail less at the clock edge, saved only 8 ps at slow. The staircase
at 400 MS/s at tt, with the 250 MS/s codes, went from 0 to 41 bad codes (convert_400, a stretch row):
its fine bits stop toggling over parts of every segment (codes 17 to 30 read 16 or 17). The later
decisions are the likely cause, within a 1.25 ns phase; no run has confirmed it yet.

Track mode at the slow corner: low-threshold p devices
--------------------------------------------------------

With the hold path mended, the transmission gates' own error at the slow corner remained: -34 dBc
20 ps after the edge and a time constant of 0.37 ns. A DC sweep of one device with its well on its
source (wells on the driven node, as in the sampler) shows why: from 0.9 to 1.3 V at the slow corner
a regular p passes 0.04 to 1.36 mS per 10 um and the regular n nothing above 1.0 V, so the gates'
conductance dips fourfold near 1.0 V. The low-threshold p (pfet_01v8_lvt, whose shortest length is
0.35 um) passes 0.66 to 1.69 mS per 10 um over the same range, for the same conductance per gate
area at 1.1 V. The isolation gates' p went to 100 um of it and the sampling gates' p to 52 um (dummy
26 um). Their gates are 4.7 times the old gate area, and the phi driver grew to match: with its first
stage at 4 um, phi rose 41 ps after phib, and the reading 20 ps after the edge fell inside the p's
turn-off (-42 dBc at tt); 6 um left 7.5 to 12 mV of injection offset; 8 um, with phi 3 to 6 ps ahead
of phib, gave 1.8 to 3.0 mV (9 um was lower at slow and higher at tt and fast). The sampler bench through signoff then gives -46.7, -46.5 and -66.5 dBc of
track-mode third harmonic at tt, slow and fast (sampler_hd3 met), time constants of 111.5, 144.3 and
94.3 ps, and 0.62 mW of sampler power at tt against 0.32 mW (the plan's budget is 0.3 mW). The time
constant still misses its 100 ps at tt and slow: the low-threshold p's longer channel and the wider
compensation devices add to the hold and calp loads, and the tt figure is worse than the old gates'
100.6 ps.

Two further steps did not pay and were not kept. Widening the calibration gate to 48 um n and 64 um
low-threshold p, so that calp would see nearer the same impedance in both modes, raised the time
constant to 122, 158 and 102 ps and the injection offset at slow to 3.5 mV (over its 3.1 mV row),
and left sampler_modes at 1.85, 2.21 and 3.71 mV; low-threshold p devices in the tap mux as well
gave 1.84, 0.70 and 3.04 mV. With the wider sampling gate, sampler_modes is 2.45, 3.03 and 2.04 mV
through signoff, against 1.81, 0.43 and 0.76 mV for the old gates: the larger channel charge splits
between calp and the hold node by an impedance that still differs between the modes (design review,
R25).

Both changes were then taken out of the converter again. The .ci/run of commit 7ba3c4c, which held
them (fresh clone, empty HOME, 57 minutes), gave no bad code anywhere, both mismatch seeds included,
36.85 dB of sine SNDR at tt (33.44 and 37.77 dB at the slow and fast corners in the staircase's sine
part run outside CI with the same circuits), and sampler_hd3 and sampler_settle met at every corner.
But trim_range, met before, fell to -0.55 LSB at the fast corner with seed 1: amplifier 30 came out
of the linearity bench's untrimmed fit at +8.6 LSB and its search ended at code 0 (the other outer
amplifiers at -6.6 to +3.0 LSB; seed 2 kept 2.98 LSB of margin). decision_time at the slow corner went
from 1.813 to 1.888 ns. The compensation width was set at tt and slow only, so a common-mode
shift at the fast corner, which the four-input stage turns into offsets that grow with T_k, is the
first suspect. The changes were kept aside as a patch while the next section tested it; they are back
in the converter since commit 81e1a90, and the patch is gone.

The compensation width at the fast corner
-----------------------------------------

The sampler bench's stand-ins, held at mid-scale and at +-full scale (decks run outside signoff),
put the hold nodes' common mode 0.65 ns into evaluation at -14, -6 and -23 mV at tt, slow and fast
with the 0.95 um compensation device, where the amplifier without the cs precharge and with 0.75 um
had left +5, +10 and -2 mV. The linearity bench at the fast corner with both seeds showed what the
-23 mV did: the untrimmed offsets of amplifiers 0 to 7 averaged -2.3 LSB and those of 24 to 31 +2.0
and +2.4 LSB with seeds 1 and 2, against +0.9 and -1.7, and -0.2 and -0.1 LSB with the previous
amplifier, the tilt with T_k that the four-input stage gives a common-mode error (the draws differ
too, since the added devices move the mismatch sequence), and amplifier 30 reached +8.6 LSB.
1.0, 1.05 and 1.1 um gave -3, +7 and +18 mV at tt, +3, +12 and +22 mV at slow and -12, +0.5 and +12
mV at fast; 1.05 um is within 3 mV of the old amplifier at every corner, and the held difference
(0.387, 0.386 and 0.384 V for a 0.4 V input) is the old one's too. With 1.05 um the linearity bench
at the fast corner (run outside CI) gives trim_range margins of 1.33 and 3.20 LSB with seeds 1 and 2
and no tilt left (amplifiers 0 to 7 average -0.4 and -0.5 LSB, 24 to 31 +0.3 and +0.8 LSB),
offset_trimmed 1.12 and 0.87 LSB, and amplifier 30 still the largest at +5.9 LSB with seed 1. The
sampler bench gives sampler_hd3 at -46.7, -46.4 and -68.3 dBc and sampler_settle at 0.16, 0.97 and
0.17 mV at tt, slow and fast (met), sampler_track 114.1, 147.8 and 96.3 ps and sampler_modes 1.89,
3.15 and 2.10 mV (missed). Both changes are back in the converter with the 1.05 um device. These
common-mode decks ran without the ngspice init file that signoff writes; run again with it, 1.05 um
gave +7.4 to +9.7 mV at tt and +1.1 to +4.5 mV at fast, within 1 mV of the figures above. The
.ci/run of b1d1582 then gave trim_range margins of 3.46 and 5.49, 1.52 and 3.09, and 1.33 and 3.20
LSB at tt, slow and fast with seeds 1 and 2, no bad code anywhere, and 37.12 dB of sine SNDR at tt.

The wider device also gives back part of the decision delay that the cs precharge cost, because the
amplifier's nodes fall faster from a higher common mode. In the same stand-ins (decks run outside
signoff, mid-scale input), the centre amplifier's node crossed vdd/2 604 ps after its branch clock
without the cs precharge (0.75 um), 623 ps with it at 1.05 um and 612 ps with an
nfet of 0.42 um from vpwr to cs driven by the clock's complement, which stops cs near vpwr less a
threshold (1.01 V at tt, 0.80 V at slow) and needed 0.95 um of compensation. At the slow corner the
same three gave 650, 678 and 659 ps. The nfet would win back 10 to 20 ps of the 19 to 28 ps that
the pfet costs, for a second clock pin on every amplifier, and at the slow corner its 0.80 V sits
near the point where the upper inputs start to pull cs again; it is not in the converter.

Where sampler_modes misses
--------------------------

The sampler bench's first transient, run alone with signoff's spice settings (decks run outside
signoff; the ngspice init file that signoff writes, ngbehavior=hsa among it, moved the slow figure
from 2.60 to 3.15 mV, so it was used for these), splits sampler_modes by level and instant. 20 ps
after the sampling edge the tied and the pin readings differ by +1.29, -0.01 and -1.89 mV at a = 0,
15 and 31 at tt, +3.15, +1.35 and -3.14 mV at slow and +1.82, +0.10 and -2.10 mV at fast; 0.65 ns
after it, near where the amplifiers decide, by at most 0.94, 0.74 and 0.35 mV. The miss is in the
early reading, it is odd in the level, and it has gone by the decision instant. The likely cause,
not yet probed on calp itself, is a level-dependent charge that the sampling gate leaves on calp, which calp returns through the pin fast in conversion
and through the tap mux more slowly in calibration, and which the hold node follows through the
switches' wells (about 20% in hold, C8) until calp has settled. A calibration path with the pin's
time constant at the edge is the next thing to try; the row judges both instants and stays missed.

The sine at the slow corner after the width change
--------------------------------------------------

make sine on the committed circuits (outside CI) gave 37.09 dB at fast and 31.94 dB at slow, where
the same change with 0.95 um compensation devices had given 37.77 and 33.44 dB (tt 37.12 dB in the
.ci/run of b1d1582, 36.85 dB with 0.95 um). At slow the codes' third harmonic is -41.39 dBc and the
SNDR sits 9.5 dB under the SFDR, and the held difference's third harmonic is -47.33 dBc 20 ps after
the edge and -38.08 dBc at the decision instant (a raw figure that still holds the static droop the
trim removes). The slow corner is not a row of the specification's sine (sine_sndr is judged at tt),
but it misses the 33 dB that the plan expects there. Which part of the 1.5 dB the wider device cost
and which part comes from the static trim errors at slow (amplifiers 0 to 2 end 0.8 to 2.0 LSB below
their transitions with both mismatch seeds) was not split; a sine with the codes of an ideal trim is
the run that would split it.

The calibration logic kept every register clocked after done
------------------------------------------------------------

The power row counted only the converter's supply and references. The calibration logic runs on the
same 250 MHz clock, and synthesised with Yosys onto sky130_fd_sc_hd it has 286 registers (227
dfrtn_1, 33 dfstp_1, 26 dfrtp_1) and 32 clock inverters, none of them gated: after done every
register still took every clock edge and reloaded its own value. The bench now synthesises the logic
and simulates its clock path and one register of each kind on each clock net on the kit's cells
(kanfold.logic_power). On signoff's tt header, outside signoff, with the logic of commit b6ed503, it
gave 1.455 mW with the registers holding 0 and 1.451 mW holding 1; a deck with all 286 registers on
the same header gave 1.481 and 1.478 mW. With the converter's 7.46 mW (.ci/run of b1d1582, supply
and references) that is about 9 mW against 8 mW.

The cause was a clock with no gate. Two integrated clock gates (rtl/clock_gate.sv,
sky130_fd_sc_hd__dlclkp_1 once synthesised) now stop the rising-edge registers once the search has
finished and the falling-edge registers, which run on the gated inverse of clk, after the edge that
raises done; a reset opens both again. The same deck then gave 10.13 and 10.12 µW (tt header,
outside signoff) and 10.13 and 10.12, 9.93 and 9.92, and 9.94 and 10.14 µW in the three tt runs of a
`signoff sim` of the staircase (nominal, seed 1, seed 2), stopped once their logic decks had run. The
logic bench now counts the registers' clock edges over 3,000 cycles after each done (none) and runs
a reset after done to the same codes. In the .ci/run of 21bcf32 the power row read 7.488 mW at tt,
the logic's share 0.010 mW of it.

A first cut of the deck gave each register on clk a 50 ohm clock source of its own. It read 1.35 mW,
9% under the deck with all registers, because each register then saw a sharp edge where the shared
clk net, with 286 pins behind 50 ohm, gives a slow one, and the registers' clock inverters drew
less crossover current. Each such source now has 50 ohm times the pins on clk, and the two decks
agree within 1.8%.

The falling-edge gate and its inverter add their delay to the registers' own between clk's falling edge
and the calibration pins; the converter benches still drive those pins 0.3 ns after the edge, and the
flow, not built yet, is where that delay will be timed.

The sampler at the crossed corners
----------------------------------

``make -k -j7 crossed`` ran the sampler, arbiter, fold-group and trim-bank benches at the seven
crossings of benches/crossed_corners.toml, on the circuits of commit c160369 (outside CI). The
arbiter, the fold group and the trim bank met every row at every crossing. The sampler missed three
rows that it meets at tt, slow and fast: sampler_injection at fs_cold (7.07 mV), fast_hot_low_vdd
(6.95 mV) and slow_hot (3.82 mV) against 3.1 mV; sampler_cal at fs_cold (3.59 mV); and sampler_hd3 at
sf_cold (-40.2 dBc) and slow_hot (-43.6 dBc) against -45 dBc.

The injection figure is a gain error, not an offset: at fs_cold the held difference was -0.39293 V
and +0.39293 V for inputs of -0.4 and +0.4 V, and mid-scale held 0. A diagnostic deck (the bench's
injection transient alone, on the bench's netlist, outside signoff) measured each side 0.525 ns into
hold at 0.9, 1.1 and 1.3 V. That deck and the DC run below are not committed: they took the
sampler bench's netlist from the fs_cold run and a corner header written by hand for each corner, and
with the dummies on they read within 0.02 mV of the bench's own figure at tt and slow and 0.1 mV at
sf_cold, but 0.28 to 0.48 mV away at fs_cold and at the three 85 C corners (fast 1.44 against the
bench's 0.96 mV), which was not explained; their figures place the cause and set no row. With the
dummies' gates held off, each hold node ended 47 to 158 mV above
its input at mid-scale, and 93 to 107 mV more at 1.3 V than at 0.9 V at every corner: the low-threshold p switch's
channel charge, which grows with the level, dominates. The half-size dummies take back all but 1.4
to 7.3 mV of that level dependence (the differential error at +-0.2 V a side: tt -1.6, slow -2.6,
fast -1.4, fast_hot_low_vdd -7.3, fs_cold -6.8, slow_hot -3.4, sf_cold -2.0 mV), always in the
direction of too much compensation. The dummy ratio alone does not mend it: with p dummies of 25 and
24 um instead of 26 um the same deck gave -4.5 to +1.4 and -1.6 to +4.3 mV, a spread of 5.9 mV
across the seven corners whatever the width, with the two fast-n corners at 1.71 V at one end. A
gain common to both modes is trimmed out with the offsets, because calibration holds the tap
difference through the same switches; what the converter keeps of it is the difference between the
modes, which sampler_modes judges (5.11 mV at fs_cold, 0.73 mV at fast_hot_low_vdd).

The third harmonic at sf_cold follows the sampling gate's conductance. A DC run of one side's gate
(22 um n, 52 um low-threshold p, wells on the input side) gave 7.5 mS at 0.9 V, 5.4 mS at 1.0 to
1.05 V and 8.3 mS at 1.3 V at sf_cold, where the slow n has faded and the p is not yet strong; the
even part of its resistance over +-0.2 V, which a differential sampler turns into third harmonic,
is 26% under its mid-scale value there against 22% at tt and 10% at slow. None of these misses is
mended yet: they stand in signoff/pending (crossed_corners) beside the sampler rows that still miss at
the locked corners.

``make crossed-staircase`` then ran the whole converter with its sine part at slow_hot,
fast_hot_low_vdd, sf_cold and fs_cold (same circuits, no mismatch). Every static input converted (0
bad codes, fold margins 20.0 to 50.7 ps), and the sine gave 36.60, 35.81, 32.34 and 36.84 dB. At
sf_cold the held difference carried -40.50 dBc of third harmonic 20 ps after the edge and the codes
-39.21 dBc, so there the loss is the sampling gate's in track; at the slow corner the held
difference is at -47.33 dBc at that instant and the loss comes later.

The isolation gate at the crossed corners
-----------------------------------------

The isolation gate is in series with the sampling gate in conversion and does not switch there, so
its size and threshold were the first thing changed. A DC sweep of one side's path (a deck run
outside signoff with the kit's sky130.lib.spice corner sections, not signoff's headers, so it places
a cause and sets no row) put 40 of the 105 ohm by which the path's resistance at 1.1 V exceeds the
mean of its values at 0.9 and 1.3 V at sf_cold in the isolation gate; the excess was 44 ohm at tt and
28 ohm at the slow corner. Each variant was a copy of the repository with only circuits/sampler.spice
changed, run through ``signoff sim benches/crossed_corners.toml sampler_block --corner NAME``
(outside CI), with junction areas and well loads that follow the netlist's own rules for the new
widths. The p is low-threshold in every row. The figures are sampler_hd3 (dBc),
sampler_injection and sampler_modes (mV):

=========================================  ================  ================  ================  ================  ================
isolation gate, each side                  tt                slow              sf_cold           slow_hot          fs_cold
=========================================  ================  ================  ================  ================  ================
100 um n, 100 um low-threshold p (kept)    -46.7 1.60 1.89   -46.4 2.55 3.15   -40.2 2.13 2.24   -43.6 3.82 1.48   -53.2 7.07 5.11
100 um low-threshold n, 100 um p           -51.0 1.25 1.07   -42.0 2.26 1.32   -42.6 1.61 0.65   -45.2 3.57 1.33   -47.1 6.70 3.02
300 um low-threshold n, 300 um p           -52.2 2.00 3.90   -46.0 3.49 5.42   -44.5 1.88 2.92   -48.0 5.08 3.94   not run
30 um n, 200 um p                          -51.9 4.02 8.17   -57.8 3.65 5.59   -47.9 3.47 6.08   -52.0 5.78 7.01   not run
100 um low-threshold n, 200 um p           -50.9 2.58 4.68   -47.4 3.29 4.05   -43.8 2.46 3.27   -47.7 5.11 4.19   -53.7 8.63 6.57
=========================================  ================  ================  ================  ================  ================

The kept gate's figures are those of the .ci/run of 21bcf32 at tt and slow and of make crossed on
the circuits of c160369 at the crossings; its tt and sf_cold runs were repeated beside the variants
and gave the same figures. At sf_cold the third harmonic moved as the DC sweep suggested, and every
variant paid for it elsewhere. A low-threshold n fills the dip at sf_cold but conducts so much more
at the low end at the slow corner that the even part of the resistance grows there, and the slow
corner's sampler_hd3, met before, missed at -42.0 dBc. Moving the gate's conductance to the p (30 or
40 um n with 200 or 180 um p) met sampler_hd3 at sf_cold (-47.9 and -46.8 dBc) and at the slow
corner, but sampler_injection missed at sf_cold (3.47 and 3.29 mV) and at the slow corner (3.65 and
3.50 mV), sampler_settle missed at the slow corner (1.43 and 1.42 mV), both met there before, and
sampler_modes rose to 5.4 to 8.2 mV. The held difference's gain fell further (at tt the error at
full scale was -4.02 and +3.98 mV for +-0.4 V, against -1.60 and +1.58 mV with the kept gate), so the share of the sampling gate's charge that reaches the hold
node depends on the network behind calp. The three times wider gate, which stayed at -44.5 dBc at
sf_cold, also took sampler_cal at the slow corner to 3.60 mV (2.73 mV before) and the track time
constant at tt from 114 to 132 ps, through the larger pin and calp capacitance, and with it 64 and
78 um sampling p devices (dummies at half) gave -45.8 and -46.8 dBc at sf_cold with 4.85 and 8.46 mV
of injection. The phi driver was left at its size for 52 um in those two runs, so their injection
figures also hold a later turn-off of the p, and they were run at sf_cold only. None of these was kept, because each breaks a row that the converter meets at a
locked corner. The low-threshold n alone met sampler_modes at tt (1.07 mV), where the kept gate
gives 1.89 mV. The
modes row and the injection gain both follow the impedance that the sampling gate sees on its calp
side, and the next attempt has to make the charge split independent of it (for instance an n gate
driven from a boosted clock, so that the low-threshold p can shrink) before the isolation gate can
be widened.
