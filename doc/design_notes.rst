Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix that was
kept. Figures name the run that showed them.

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
90 s but made a converter cycle take 30 s instead of 17 s (tt, seven cycles). The converter sessions
read the project's own start-up file instead.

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
