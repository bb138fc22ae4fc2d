Failure notes
=============

Each note is a design failure met while building the lane: what failed, why, and
what was done. Figures are from ngspice on the kit's models, on the schematic, at
the corner named. A note marked open has no fix yet and stands in
``signoff/pending`` where it costs a row.

Lane and benches
----------------

**Lane CPU time far above the plan.** The plan budgeted about 1 CPU-s a UI for
the transistor lane. The first whole lane at tt took 1599 CPU-s for 139 ns
(223 UI), about 7 CPU-s a UI. Cause: about 3400 kit devices, each a PSP or r3
model evaluated at every time point, and an 800 MHz clock in the gate that holds
the time step near 9 ps even while the bus is idle. Fix so far: vref_gen went from
578 to 205 devices, the characterisation runs simulate only the blocks they
measure, and the lane decks use KLU and the default relative tolerance (about 1.5
times faster on a 12 ns test). Open: the lane still costs several CPU-s a UI. In the CI run of
2026-12-20 the lane took 1979 CPU-s at tt (8.9 a UI), and the ``spec`` check ran
for 2609 s with the three corners side by side, against the 30 minutes that CI
aims at. A later attempt with larger maximum steps is the next note, and the gate
now rests its placement clock between reads; the lane is still near 74 time points
and 282 iterations a UI at tt (``points_lane`` and ``iterations_lane`` in the bench
log), against the 4 CPU-s a UI that the plan allows. Open.

**Maximum step moves the delay lines.** A larger maximum step was meant to halve
the lane's CPU time. Against runs at 10 ps on the same codes (tt, schematic, runs of
the lane bench's folders with one tran line changed):

.. list-table::
   :header-rows: 1

   * - Run
     - Maximum step
     - Largest move against 10 ps
     - Points, iterations
     - Kept
   * - gate
     - 20 ps
     - td +2.47 ps, open +1.80 ps, close +1.55 ps
     - -39%, -34%
     - no
   * - gate
     - 15 ps
     - td +0.81 ps, close +0.71 ps, first edge -0.44 ps
     - -26%, -23%
     - yes
   * - line
     - 15 ps
     - +4.4 ps at code 0 (rise), +3.8 ps (fall)
     - -32%, -24%
     - no
   * - front end
     - 20 ps
     - edges and centres 0.70 ps, levels 0.1 mV
     - -37%, -33%
     - yes
   * - lane
     - 20 ps
     - every sampling phase +6 to +8 ps
     - -37%, -31%
     - no

Cause: ngspice's truncation-error control almost never limits the step in these
decks (no rejected points in the line, gate and fine runs), so the timing of the
current-starved lines follows the maximum step itself. Fix: only the gate run
(15 ps) and the front end (20 ps) take a larger step; the tolerance was 2 ps on
edge times and 2% on eye height. The fine table has always run at 20 ps, and it
reads 8.1 ps slow at code 0 (1.2 ps at code 511) against 10 ps, up to about one
fine code of the gate placement. Open, because a 10 ps fine run doubles its cost.

**Leftover pulse in the resting placement register.** Once the gate's placement
clock rested from power-up, the register kept whatever the operating point put in
it, and the gate's design deck saw open_early stand high until the first read pushed
it out. Fix: frame_rst clears the run counter, so the clock runs for 25 edges and
flushes the register, and the lane bench holds frame_rst from power-up for 22 tCK,
before its first read.

**Power-up state set on names that were no nodes.** The first gate_flush deck set the
run counter's state with .ic on each flip-flop's inner slave node, but gate_dffr brings
that node out as a port (rs0 to rs4 in the gate), so the names matched nothing. ngspice
ignored them without a word, and the placement clock ran from the start. Fix: .ic on
the port nets, and the deck quits unless the pulse, the stopped clock and the closed
latch are all there at 0.2 ns. Its first version also measured the latch at the run's
last time point with meas, which fails as out of interval and voided the runs; it now
reads the last sample of the vector.

**Delay bench far above its CPU plan (open).** Every code of both lines at a 20 ps
maximum step cost 450 to 700 CPU-s for 43 to 64 codes, about 2.5 CPU-hours a corner
against the 15 CPU-minutes of the plan. The line switches for most of each code's
slot. Breakpoints every 10 to 40 ps cost five times the points, because ngspice cuts
the step after each one, and leaving the step to ngspice moved delays by 30 to 45 ps
and reversed a code. Each code now rests only for its own delay, sized from a first
run of codes 0 and full, and the DQS table is loaded by the slicers' clocked devices
alone (codes 0 and 255 within 0.01 ps of the whole pair). That brought both lines to
5030 CPU-s at tt (``signoff sim signoff/taprill.toml delay --corner tt``, 2026-12-20,
schematic, stopped at gate code 459, see below), 6.1 CPU-s a DQS code and 6.7 CPU-s a
gate code. A window from a fresh operating point for each code costs more (416 to 532
iterations an operating point against 590 for a whole 3 ns window), a 20 ps step reads
delays 2 to 8 ps long against 10 ps (steps within 0.3 ps), and trtol=1 or gear
integration moved delays by 5 and 28 ps. The bench runs by hand (``make delay
CORNER=slow``) and is not part of CI, because its 5000 to 8000 CPU-s a corner do not
fit beside the lane and model benches.

**DQS line swallows the preamble pulse at slow full code (open).** The whole delay
bench at slow (``signoff sim benches/delay.toml delay --corner slow``, 2026-12-20,
schematic, 8060 CPU-s without its burst run) measured every code of both lines
(DQS: code 0 1526 ps, range 2.48 ns, largest step 17.2 ps, no reversal; gate:
range 4.73 ns, largest step 14.6 ps, no reversal), then stopped in its latency run
with 8 rising edges on clk in the read at DQS code 255. The latency run alone
(``DELAY_RUNS=latency``, same day) showed that the gate passes all 18 edges, but its
first pulse (edge -2 to edge -1) is 587 ps against 612 ps for the others, because
the first-edge hold delays edge -2 by 67 ps more than the other rising edges even
at trim code 0. In the line that pulse narrowed at every node (563 ps after stage
1, 520 after stage 4, 349 after stage 8) and vanished in stage 9. Cause: at slow
full code a node does not settle within a UI, and the first pulse after an idle
line starts from a settled node and ends from a partly settled one, so it narrows
faster than the pulses behind it. Below about 615 to 640 ps at the line input it
collapses (438 ps is lost at codes 160 and 224). The delay tables drive a clean 625
ps pulse from 100 ohm, which leaves the line at 452 ps, so they pass. Not mended;
the line redesign must carry the gate's narrowest first pulse at slow full code,
587 ps less up to 362 ps of first-edge trim. The latency run passes at tt (2.233 UI
at code 0, 5.564 UI at full code) and fast (1.708 and 4.334 UI).

**DQS design deck paired edges across a lost pulse.** At slow full code the deck
read 5.4 ns, because the first output pulse was lost and its third input rise was
paired with an output rise one tCK later (5.376 ns against a true 4.140 ns rise and
4.005 ns fall). Its slow range of 3.75 ns was therefore one tCK long; the delay
bench's 2.48 ns stands. Fix: the deck requires six output rises and falls, so it now
stops at slow code 255; tt and fast are unchanged (2.045 and 1.618 ns).

**Delay bench lost its tables to a failed latency run.** Fix: the tables and the
burst run are measured and printed before the latency run.

**Gate line lost its pulse in the delay bench.** The tt delay bench drove the gate
line with the DQS line's 625 ps pulse, which narrowed through gate codes 430 to 458
and was lost at code 459. Cause: in the lane the gate line carries the 1.25 ns open
pulse, and a 625 ps pulse is under what the line passes near full code. Fix: the
gate tables use a 1.25 ns pulse (codes 510 and 511 pass at 4857 and 4869 ps).

**Gate line carry reversed after a short settle.** With the code moved 600 ps before
its pulse, the gate line's rising edge at 255 to 256 came 30.1 ps early at tt, and
the first code of every slice read 20 to 40 ps low. Cause: after many bits change,
the rising edge needs more than 600 ps to settle. Fix: the gate code moves 1250 ps
before its pulse, as the gate loads it one tCK before the open tap (+7.0 ps step).

**Model eye one bit off at slow.** The slow lane (schematic, 2026-12-20) measured
the far rank's eye at 343 mV, while the model on the same bits gave -133 mV, an
error of 139% (tt 3.1%). Cause: the model's bit grid was fitted within half a UI of
the pulse response's first tap, and at slow the far rank's pulse rises more slowly,
so its bit boundary lies more than half a UI after that tap and the grid landed
one bit off. Fix: the grid is guessed half a UI before the pulse's peak (ctest
``model_figures``, a pulse that peaks late). On the same runs' files the error is
now 3.1% at tt and 5.1% at slow, and 3.6% at fast unchanged.

**Lane's DQS line table moved the code with an edge in the line at slow.** With the
table's own guard checked, the slow lane (schematic, 2026-12-20) stopped at line
code 208: the last edge left the line 142 ps after the next code had moved. Cause:
the table waited 3 ns after the burst before moving the code, and at slow the high
codes take up to 4.3 ns through strobe_buf, so those codes were measured with the
load changing under the edge. Fix: at slow the table waits 5.5 ns (6.25 ns idle),
with a 100 ps guard at every corner.

**Logic finds no left edge of the bit+2 eye at tt and slow (open).** On the
characterisation that the lane bench measured at tt and slow, every mode case
stopped in DQS training with the dqs_eye flag. Cause: the strobe latency at DQS code
0 (1250 ps at tt) lies inside the bit+2 eye, so the sweep cannot reach its left
edge; with the strobe tables 100 ps shorter in a copy of the tt file, all six cases
trained (model only). The reference routine still returns codes, because it centres
from the tables. Fix: the DQS line redesign (finding 20); until then the lane runs
with the reference routine's codes.

**Logic's VREF code at fast.** On the file measured at fast the logic picked VREF
code 36 where the reference routine gives 52, and in a lane run with the logic's
codes the threshold sat 65 mV from the far eye's centre. Cause: both ranks still
passed at code 63 (0.88 x VDDQ), so the upper search stopped at the end of the DAC
and the logic set the middle of codes 9 to 63. The eye's top lies above the DAC at
every corner (codes 79 to 96 in the model's eyes of every characterisation file,
and a 1 level of 0.988 to 1.0 x VDDQ in the measured files). Fix: an upper limit at
code 63 is taken at the rail code 94, where vref_gen's ratio would reach VDDQ. The
logic now picks 51 on that file (the model's own overlap centre is 53), and the
logic bench's ``vref_centre_<corner>`` cases check the centre against limits found
with a stretched VREF table. Where the eye's top is well below VDDQ the rule leans
high (on the measured slow file about 7 codes above the model's centre), so a
vref_gen range that reaches the eye's top is the better cure. The transistor lane
has not been run with the new code.

**VREF read at one instant in the pulse fit.** The one-DIMM front end's VREF came
out 27 mV under the two-DIMM run's at the same code at tt, because the fit read
VREF at the middle of its window and the node ripples by 53 mV peak to peak in the
front-end runs. Fix: the mean over the fitted window (0.94609 and 0.94602 V).

**Lane bench stopped after its figures at tt.** With the logic's codes printed
beside the reference routine's, the tt lane (schematic, 2026-12-20) printed every
figure and then exited with an error, because the logic had not trained the
2D1R1R case and the grep that printed its codes found none, which ``pipefail``
turns into a failure. Fix: the codes are printed by an awk filter that prints
nothing for a file without codes (checked on that run's folder).

**Link model stopped on an untrained case.** With ``codes=`` and a 2D1R1R case
that did not train (tt and slow, dqs_eye), ``taprill_link`` exited 1 without writing
the codes file, and its output gave that case figures of 0; the lane bench had to
read ``case_2D1R1R_trained`` back out of a failed run. Cause: the program treated an
untrained case as an error rather than a result. Fix: an untrained case prints its
``trained = 0`` and flags, leaves its other figures unprinted (so a row that needs
them fails as a missing figure), writes a codes file holding only a comment, and
the program exits 0; a hang, a bad input or a bad argument still exits non-zero
(ctest ``model_link_tool``).

**Latency run missed its first read.** With the first read at 6 tCK and frame_rst
at 2 tCK, the gate passed nothing for the code-0 read, and the parser paired that
read with the next read's clocks (29.6 UI). Fix: the lane gate run's placement, and
the parser fails when a read's clock edges run into the next read.

**Operating point of the whole lane.** The first lane run stopped with
gmin stepping, source stepping and the transient operating point all failing.
Cause: many latches with two stable states, and the PMOS-only tree of vref_gen,
which converges slowly from any start. Supplies ramped from zero gave a clean
start, but the delay lines' starving bias then took about 60 ns to settle, and the
gate delay line passed no pulse for the first reads. Fix: the benches start from a
DC operating point with KLU, and set the DQS receiver's output low by a
``.nodeset`` (the receiver holds its state at zero differential, and every
postamble leaves it low); dynamic gmin stepping then converges.

**Operating point of the whole lane at tt, again.** In the CI run of 2026-12-20 on
commit 46f8584 the tt lane stopped before its transient: dynamic and true gmin
stepping, source stepping and the transient operating point all failed, with
singular-matrix warnings at a DQS code flip-flop's slave node in the gate. The
same deck converged at slow and fast, and every block run converged at tt. Options
tried on that deck with a short transient: ``rshunt=1e12``, more gmin and source
steps, and both together all failed; larger iteration limits had not converged
after several minutes; ``rshunt=1e9`` converged by dynamic gmin stepping in
140 s. Fix: the lane deck carries ``.option rshunt=1e9``, a 1 Gohm path from every
node to ground that leaks at most 1.3 nA. That CI run's fast lane deck rerun with the
shunt, against the same run without it: far eye 424.68 against 424.71 mV, energy
6.817 against 6.814 pJ, rank 0 latency 2.5151 UI both, 0 errors both, bit 0 of rank 0
0.052 against 0.053 UI, and bit 0 after idle -0.050 against -0.044 UI (3.4 ps, the
largest move). The tt deck with the shunt had not finished when this note was written.

**DQS receiver read high at the start of a run.** In the first front-end run
dqs_rx sat at 1.0 V on the idle bus, and the first burst showed 16 edges. Cause:
its hysteresis has two stable states at zero differential, and the DC operating
point took the high one. Fix: the ``.nodeset`` above. The receiver's own design
deck shows that it powers up low from a ramped supply.

**DQS receiver read high at fast despite the nodeset.** At fast the front-end run
started with dqs_rx high, and the measurement found a strobe that began with a
falling edge. Cause: the operating point needed gmin stepping, which drops the
nodeset, and the solution came out in the receiver's high state. Fix: the benches
hold the receiver's output at 0.2 V by ``.ic`` while the operating point is found;
the transient then starts in the low state and settles at the receiver's own low
level (0.28 V at fast).

**Bursts told apart by time gaps.** The measurement first split strobe edges
into bursts wherever two edges were more than 0.64 tCK apart, and found 12 bursts
in a run of 8. Cause: edge -2 rises from a zero-differential bus and crosses
early (218 ps for the far rank at tt), so the preamble's high time is longer than
the low time between two bursts at a tight rank switch. Fix: a burst starts at a
rising edge after the strobe has rested low for more than 0.64 tCK; only the low
time is telling.

**Gate opened too close to the previous rank's close.** In the first lane at tt
the third burst (rank 0 after rank 1) passed 16 edges to the slicers, its latch
was still open at the next read and ``missing`` stopped the traffic. Cause: the
gate was placed 0.4 tCK before the measured edge -2, which comes early, so at the
far-to-near switch it opened 0.24 tCK after rank 1's last edge, 40 ps after the
gate had closed for rank 1. Fix: the reference routine measures the gate's opening
and closing times (open_late to the strobe enable, last falling edge to the
close) and puts each rank's gate in the middle of its window at the tightest
switch; a window narrower than 0.1 tCK raises the guard, as the verify step of
rank-to-rank training does.

**Gate bench too tight at slow.** The lane bench stopped at slow with "the gate
did not open before the preamble". Cause: the gate's own run placed the preamble
2 tCK after open_early; at slow the gate delay line at code 0 and the enable take
longer, and the enable rose 33 ps after edge -2. Fix: the preamble comes 3 tCK
after open_early in that run. The lane itself places the gate from the measured
times and was not affected.

**Result line split by a note at fast.** The lane bench stopped at fast with "no
vref_ratio for code 47". Cause: ngspice printed its gmin-stepping notes on the
same stream as the control script's results, and one note landed in the middle
of a result line. Fix: the runs keep standard output (results) and standard error
(notes) in separate files, and both are searched for faults.

**Termination windows of one rank overlapped.** The stimulus failed for reads of
one rank 10 tCK apart. Cause: the ODT of a reading rank was switched off and on
around each read, and the windows of two close reads overlapped. Fix: the windows
of one rank are merged.

Strobe path
-----------

**Strobe latency at code 0 above 2.5 UI at slow (open).** The whole strobe path
at DQS code 0 is about 3.0 UI at slow (dqs_rx 220 ps into the gate's 31 fF input,
gate 98 ps, dqs_delay 1519 ps, strobe_buf 87 ps, less 55 ps of DQ path), so strobe
edge j cannot be trained onto bit j+2 there. At tt it is 2.1 UI and at fast 1.5
UI, both trainable. Cause: the DQS line carries an 800 MHz strobe, so each node may
take at most about 170 to 200 ps at the slow full code, and the locked range at
fast then needs 24 nodes of about 60 ps each even when unloaded. Lines of 7 or 8
stages with larger switched loads were tried in a short burst deck (the line alone,
15 fF load, schematic): eight stages gave 891 ps at slow code 0 but only 0.92 ns of
range at fast, seven stages 795 ps and 0.95 ns, and NMOS-only starving 841 ps and
0.83 ns. Above about 150 to 170 ps a node at slow, the next starved inverter sees a
slow ramp with both of its devices on, the ramps grow from node to node, and the slow
range grows 2.6 to 3.6 times the fast range instead of about 1.45 times. With this
cell each node gives about 50 ps of code-0 delay and 75 ps of fast range, so no stage
count meets both the range at fast and the code-0 latency at slow. The next design
to try is each loaded starved inverter followed by an unloaded plain inverter that
restores the edge, with about ten loaded nodes. The lane at slow
(``signoff sim signoff/taprill.toml lane --corner slow``, 2026-12-20, schematic)
confirms the cause: the latency is 3.01 UI at code 0, the routine can only choose
code 0, every bit is sampled about 0.5 UI late and 66 of 128 bits are wrong. The
far-rank eye itself is open at slow (401 mV, 0.84 UI). Until the slow corner
trains, its rows stand in ``signoff/pending``.

**Three more DQS line designs missed both ends (open).** The design deck
``benches/design/dqs_delay.sp`` (schematic, 5 ps step, loaded as in the lane, run by
hand on 2026-12-20) gives the present line 1526 ps at slow code 0 and 1.62 ns of
range at fast, 3.7 mW at tt full code and 105 ps between rise and fall at slow full
code. Eight loaded nodes, each followed by a small restoring inverter, with
cap_cmim units and a constant-gm bias, gave 776 ps at tt code 0 and lost the burst
at slow full code. Cause: the restoring inverter costs as much as a loaded node,
and the loaded node's fixed load (switch drains, the restoring gate, 32 off units,
wire) stays near 30 fF. Sixteen cap_cmim-loaded nodes from a bias flat within 8%
over the corners gave 1111 ps at slow code 0 and only 0.84 ns of range at fast.
Cause: the slow-to-fast spread of the range (1.9 times) comes from the starved
inverter's own switches, whose threshold is a larger share of the slow supply, so
each waits for more of the previous node's ramp. Eight stages of the present cell
with twice the units and 1.7 times the current gave 586 ps at fast code 0 and 2.0 ns
of range at 5.0 mW, but lost the burst at slow full code (250 to 300 ps a node).
In every variant that kept the burst at slow, slow code 0 over fast range stayed
at about 0.94 or above, against the 0.45 the bit+2 rule needs, because each node
must settle within half a DQS period at slow full code. The next design carries
DQS as two half-rate signals toggled on the rising and the falling edges, each
through its own line, recombined by an XOR, so that each node has a whole tCK.

**Half-rate DQS line missed the fast range (open).** A line that carries the
strobe as two half-rate phases (a toggle on every rising and one on every falling
edge, cleared by frame_rst), each through eight current-starved nodes with cap_cmim
units from a constant-gm bias, rebuilt by an XOR, was characterised in its own
design deck (schematic, run by hand on 2026-12-20). Code 0 took 798/841 ps at slow
(rising/falling), 593/620 at tt and 450/477 at fast, against 1526 ps at slow for the
present line, but the range was 1.61, 1.35 and 1.06 ns at slow, tt and fast, under
the 1.25 ns of the specification at fast. Larger units lost edges at slow full code,
because a node does not reach the rail within the tCK between its transitions when
the next node's switches limit the current, and each unit behind a minimum switch
leaves a tail of 100 to 200 ps. The toggles, phase splitters and XOR took about 300
ps at slow against the 130 ps estimated, so L at code 0 would still be about 1.9 UI.
It also drew 4.15 mW at tt full code, successive falling strobe edges differed by up
to 70 ps at slow full code (the toggles' slave nodes rise and fall through different
clock phases), and the first edge after a rest came 149 ps late at slow full code.
Not adopted; the present line stays in the lane. A constant-gm starving reference
held the foot current within 4% over the corners (1.76 to 1.82 mA) where the
(VDD - Vgs)/R reference spread from 1.27 to 1.89 mA, but the line still spread 1.6
to 1.8 times from fast to slow, because at slow the switches limit the current.

**Current-mode DQS line, first trials (open).** Because the inverter nodes spread
1.9 to 2.3 times from fast to slow, a line of 24 current-mode (CML) stages was
tried in scratch decks (schematic, run by hand on 2026-12-20 and 21, not in the
project): an NMOS pair (2u) with rppd loads of about 3.7 kohm, a tail of 80 uA, and
switched loads of a minimum PMOS switch and an NMOS capacitor on both outputs. With
an ideal tail current one stage took 30.5, 27.5 and 25.6 ps at code 0 (slow, tt,
fast) and gave 59, 58 and 57 ps of range with eight 0.4u x 0.4u units, so a stage's
fast range over its slow code-0 delay is about 1.9 against about 1.05 for the
present node. Ten or more units lost amplitude from stage to stage (185 to 144 mV
over three stages at slow with twelve), because the stage gain at 800 MHz falls
under one. Twenty-four stages would then give about 730 ps at slow code 0 before
the output converter and 1.36 ns of range at fast, close to both limits. A first
whole line with a (VDD - Vgs)/R tail bias and 3.9 kohm loads lost the burst at tt
and slow full code and took 40.7 ps a stage at slow, and its mirror-loaded
converter to CMOS took 166 to 239 ps at slow with rise and fall up to 67 ps apart.
A second whole line (branch h/cml) with a constant-gm tail bias of 80 uA, 3.7
kohm loads and a 320 uA converter took 930, 1011 and 869 ps at code 0 from in to
strobe (tt, slow, fast): 33 to 36 ps a stage, 14 ps into the first pair and 143 to
160 ps through the converter, with the gate copy and strobe_buf as the lane loads
them. That is 0.18 UI short of the code-0 margin at slow before any range, and with
0.4u x 0.35u units it lost the burst at full code at every corner. Plain 1u/2u
inverters, for comparison, took 57 ps a node at slow code 0 (1381 ps for 24 nodes),
so dropping the starving devices alone does not help either. Not adopted. A stand-in built by the
reviewer of the proposal (doc/design_review.rst, current-mode DQS line) found two
more faults: a first pair against a mid-supply reference swung one output by only
100 to 155 mV and lost the burst at full code at tt and slow (fix to try: a phase
splitter driving both inputs), and constant-gm tails lost the burst at slow
transistors and -40 C, where they gave 43% less current (fix to try: a bias that
holds the tail current times the load resistance). Because a current-mode line's
delay hardly moves over the corners, it must reach the slicer clock within about
975 ps at code 0 at every corner, fast included. Note for such decks: in
ngspice the multiplier m of a subcircuit instance does not scale a cap_cmim inside
it (m = 1, 2 and 8 gave 5.8, 6.6 and 11.0 fF for one 1.8u square), so MIM units are
scaled by their width, as the half-rate line's were.

**Maximum step of the DQS design deck.** At a 10 ps step codes 0 and 255 moved by
2.5 ps against 5 ps at tt. Fix: the deck runs at 5 ps, and its half-step check moves
them by 0.67, 0.46 and 0.90 ps at tt, slow and fast.

**Gate window under 0.15 tCK at slow transistors and -40 C.** The gate_switch
design deck at the crossed corner slow_cold (``benches/crossed_decks.sh gate_switch
slow_cold``, 2026-12-20, schematic) gives a window of 0.137 tCK at the far-to-near
switch. The gate closes 381 ps after the 9th falling edge and opens 168 ps after
open_late, against 333 and 177 ps with the same transistors at 125 C. Cause: the
close path is slower cold than hot at the low supply, and the receiver's falling
edge (271 ps against 247 ps rising) brings A's last edge late to the gate. The
locked slow corner (0.19 tCK) therefore does not bound the gate. Fix: the latch
state inverter (xgst) and the missing-check nand (xdm) pull down harder, and the
enable's opening pull-up (xgc) is wider behind a stronger open_late inverter, so the
close takes 366 ps and the open 148 ps there. The gate_switch bench, which now takes
its corner from signoff and holds the window in the row gate_window at -40 and 125
C, gives 0.165 tCK at slow and -40 C and at least 0.234 tCK at the other locked
corners and temperatures (``signoff sim signoff/taprill.toml gate_switch``,
2026-12-23, schematic), and the design deck at least 0.251 tCK at the other three
crossings. Doubling
the r clock inverter (xrck) as well gave 0.209 tCK but slowed dqs_in's falling edge
from 247 to 262 ps, so it was left; xrck is still the largest term of the close.

**DQS line not monotonic with scaled LSB capacitors.** A line with smaller
capacitors for bits 2 to 0 reversed at every carry into bit 3 (127 to 128 moved
the edge by -26 ps at slow). Cause: a switch adds its own junction and channel
load when it turns on, about 11 ps of line delay, more than one LSB. Fix: every
switched load is the same unit, and bits 2, 1 and 0 place one unit on 12, 6 and 3
of the 24 nodes.

**Plain inverter lines lost the burst at slow.** Lines of plain inverters with
switched loads shrank and dropped the 800 MHz burst near full code at slow, and
their delay spread 2.3 times from fast to slow. Fix: current-starved inverters
from an rppd reference and mirrors, which spread 1.6 times and ramp linearly; a
starving current of 20 times the reference so that a node never stalls while its
input crosses the middle.

**Pulse width of the DQS line at slow.** With equal starving currents a UI-wide
pulse widened by 87 ps at the slow full code. Fix: the PMOS starving current is
1.5 times the NMOS one (6 ps).

**Gate delay line narrowed its pulse.** An eight-stage gate line narrowed the
1.25 ns open pulse by up to 245 ps at the slow full code. Fix: twelve stages,
-17 ps.

**Wide single-finger devices.** A 120 um single-finger PMOS carried less
current than a 10 um one in the kit's model. Fix: every device wider than 10 um
is drawn with fingers or as parallel copies.

**Code switch with edges in the line.** Switching the DQS code from 127 to 128
with edges in the line moved them by -115 and -328 ps at slow, against a 6 ps
step. Cause: bits 6 to 0 turn off before bit 7 turns on. Not fixed in the line:
the gate changes the DQS code at open_late, after the previous burst's sampling
edges have left the line.

**First-edge trim on the main strobe node.** Loads on the gate's main DQS node
added only 43 ps for 180 fF at tt; 240 ps would have needed about 1 pF. Cause: the
main path is strong (about 350 ohm) to stay fast. Fix: the first rising edge takes
a weak footer into the switched loads, and a first-edge flag switches in the
strong footer and disconnects the loads before the first falling edge; the loads'
plates are reset while disconnected. fcode 0 still adds 48 ps at tt.

**Trim steps not monotonic.** With NMOS load switches on a node that falls from
vdd, fcode 4 gave less delay than fcode 3. Cause: the NMOS switches stay off over
the trimmed part of the swing. Fix: PMOS switches scaled with the weight.

**Gate opened too late for the preamble.** At tt the gate enable followed
open_late by 430 ps. Cause: open_late went through a loaded clock buffer, a
flip-flop and two gates. Fix: a light buffer of its own, and an enable that shows
the latch's next state while open_late is high (170 ps at tt).

**Missing check too slow at a rank switch.** At slow, with open_late 0.38 tCK
after the previous burst's last edge, the new burst lost its first two edges.
Cause: the check read the latch through the flip-flops' output inverters. Fix: it
reads the slave node directly (350 ps at slow).

**Counter and first-edge flag not cleared at a rank switch.** The burst after a
tight switch passed its first edge untrimmed. Cause: both were cleared by the
enable, which stays high from the close into the next opening. Fix: they are
cleared by the latch state, which drops for about 0.4 tCK between bursts.

**Clear of the latch flip-flop opened the latch.** After frame_rst the first
burst found the latch open. Cause: one flip-flop stored its value inverted, so a
clear set it. Fix: both latch flip-flops store true values.

**rd_start taken one tCK early.** At slow the capture flip-flop took rd_start up
to 260 ps after the clk800 edge. Cause: its clock came through two buffer stages
and its data straight in. Fix: six inverters before the capture flip-flop.

**Gate window under 0.1 tCK at slow.** At the far-to-near switch at 10 tCK the old
gate closed 419 ps after the 9th falling edge and opened 184 ps after open_late
(gate_switch design deck, tt), which left about 0.11 tCK at tt and less at slow.
Cause: the latch's reset flip-flop reached the enable through an output inverter and
a three-high stack, and the next opening waited on a hold latch, a NOR and an
inverter. Fix: closed = (s xnor r) + (s xnor r's master) x (dqs low), with r clocked
from a small inverter on dqs_in that trips early on the falling edge, and the
enable's hold latch taking the fast close signal directly. The window at the
tightest switch is now 0.28, 0.19 and 0.36 tCK at tt, slow and fast.

**Enable left open in the missing case.** Opening the enable without waiting for the
latch state left it high for about 0.2 tCK after open_late when a strobe was
missing, which put a 237 mV runt on dqs_gated at tt. Fix: a three-input pull-up
holds the latch state captured at open_late (3.6 mV left). It adds about 18 ps to
the opening at tt and 25 ps at slow.

**Small first stage on the strobe input (not adopted).** An inverter pair ahead of the
strobe stage brought dqs_in to about 10 fF, but made the strobe latency from
dqs_rx's input 38 ps longer at tt and 100 to 160 ps longer at slow. Cause: dqs_rx's
output edge takes 115 to 145 ps from 20 to 80%, so the first inverter alone takes
70 to 85 ps. The strobe stage stays on dqs_in, and only the counter clock, the r clock
and gate_sample were moved to small loads. dqs_in presents about 30 fF. Open.

**Phased reset flip-flop with a late complement.** The complement phase of r's clock
came 50 ps after the clock phase, leaving master and slave open together on the
rising edge. Nothing raced at tt. Fix: a local inverter makes the complement.

**First-edge trim at code 15 loses the preamble at slow (open).** Driven from
dqs_rx as rx_top wires it, with dqs_delay at code 0, strobe_buf, the slicer pair
and both demuxes as loads, code 15 passes 16 of 18 edges to the slicer clock at
slow, at 125 and at -40 C, and its first clock edge comes 1.18 ns later than at
code 0 (gate_trim bench, schematic, 2026-12-22). Cause: before the first edge n1a
falls only through the 1u footer into the trim loads, and the output PMOS and nd
turn on only once n1a is a PMOS threshold below vdd (about 0.5 V at slow and
-40 C, where dqs_rx's own edge takes about 280 ps from 20 to 80%). At slow code 15
holds the first edge about 450 ps behind a steady edge, so the first pulse on
dqs_gated is a 130 to 170 ps runt that never reaches clk. The earlier design deck
drove dqs_in from a bench inverter and read only dqs_gated, so it passed. Three
attempts, none kept (runs of 2026-12-22, schematic):

1. An NMOS from nd that pulls n1a down once nd trips (the gate alone from
   dqs_rx): nothing moved at any corner, because the delay is spent before nd
   trips.
2. The trim loads at 0.75 of their size: code 15 passed all 18 edges at tt, slow
   and fast at -40 and 125 C, at 1.14 and 1.26 V at tt and slow, and at fast_hot,
   slow_fast_passives and fast_slow_passives (gate_trim bench), with a 264 ps first
   pulse on dqs_gated at slow. It cut the trim at fast to 171 ps in the bench and
   to 158 ps in the model's characterisation (216 ps before), and the logic bench's
   listed miss ``measured_logic_codes_fast`` went from a rank-1 first-edge code of
   8 against the reference routine's 11 to 8 against 15, so it was left out.
3. The weak footer's gate held by an NMOS and a PMOS diode in series, so that its
   drive falls at tt and fast and not at slow (the gate alone from dqs_rx): the
   stack follows the thresholds, which by estimate are close at slow and 125 C and
   at fast and -40 C, so the spread did not move (code 15's added delay at fast
   and -40 C against tt's went from 0.79 to 0.78), and code 15 lost edges at slow
   and at fast and 125 C.

The range from code 0 to 15 is 1.8 times larger at slow and 125 C than at fast and
-40 C (389 against 218 ps, the gate alone), by estimate mostly from the footer's
current (mobility and supply). Keeping fast's range leaves 389 ps of trim at slow
against a first pulse of 551 ps on dqs_gated at code 0, so the range at fast and
the first pulse at slow trade against each other until the footer's current is
held over temperature and supply. Open.

**First-edge trim short at fast (open).** From dqs_rx, code 15 less code 0 is 230
ps at fast and -40 C and 255 ps at 125 C against the plan's 240 ps, and 280 and
313 ps at tt (gate_trim bench, schematic, 2026-12-22). The earlier design deck,
driven from a bench inverter, gave 207, 262 and 362 ps at fast, tt and slow, with
every step monotonic at every corner.

**Trim bench at every code over its time.** The gate_trim bench with all sixteen
codes did not finish within its 30 minutes at tt (12 and 14 codes done at -40 and 125
C, 2026-12-22). Cause: a burst through the gate, dqs_delay, strobe_buf, the slicer
pair and both demuxes costs about 130 s of ngspice a code, against the gate alone in
the earlier deck. Fix: the bench in CI runs codes 0 and 15, the ends of the trim,
and ``benches/trim_table.sh`` runs all sixteen by hand.

**Gate clock power.** The gate code flip-flops drew 418 uA of clock current at
tt. Fix: a latch-based clock gate, so they switch only on the load edge (319 uA
idle). The placement flip-flops still clock every cycle, and the gate uses about
0.8 mW against the 0.5 mW of the plan.

**Clock buffer skew with the real slicer load.** strobe_buf was sized for a
15 fF slicer clock; the slicer presents 31 to 35 fF, which moves the skew between
clk and clkb by about 1.5 ps a fF. The resize is part of the strobe-path work
above.

**Fall slicer judged on a slow clkb edge.** With the first-lane strobe_buf (one
inverter for clkb against two stages for clk), the fall slicer's trip point at trim
code 31 at tt was -46.8 mV against -57.6 mV for the rise slicer, because clkb took
about 120 ps from 20 to 80%. Fix: both phases pass two stages; the two trips are then
-54.8 and -55.7 mV.

**strobe_buf edges at slow.** The first two-stage buffer gave 15.4 ps between the
edges of clk and clkb at slow with the real loads. The transmission gate passes the
strobe's own slower edge, so clkb's last inverter switched 52 to 55 ps edges against
40 ps for the fall of clk. Fix: a weaker last NMOS on clk, a stronger last PMOS on
clkb, and the first inverter of clk resized for the skew (strobe_buf bench: 11.6 ps
of edge spread and 4.1 ps of skew at slow).

**Cross-coupled pair between clk and clkb.** A pair meant to pull the crossings
together made the skew worse (-24 ps at slow). Cause: it loads the later edge
while fighting it. Fix: no pair; the one-stage clkb path is sized against the
two-stage clk path.

**Frame reset shorter than the gate's flush.** After power-up the placement register
and its run counter hold whatever the supply ramp left. The logic's frame_rst (16 tCK)
cleared the counter, so clk800 ran, but a pulse left in coarse stage 0 needs 16 edges
to reach the end stage and then the fine line's delay. Its open_late came after
frame_rst had fallen and set the latch with no read, so the first mission read raised
missing. The lane did not show it, because it starts from the operating point and
holds frame_rst for 22 tCK. The gate_flush bench (pulse in stage 0, placement clock
stopped, gate code 511) gave open_late 5.0, 6.8 and 3.8 ns after frame_rst fell at
tt, slow and fast, with the latch left open at all three. Fix: the logic holds
frame_rst for 32 tCK, which covers the longest placement (21 edges) and the fine line
at full code. The same bench then puts open_late 15.0, 13.2 and 16.2 ns before the end
of frame_rst, and the latch stays closed.

Receivers and DQ path
---------------------

**dqs_rx delay.** A resistor-loaded pair into a mirror amplifier and two
inverters took 217 to 252 ps at tt with 0.056 UI of duty error. The receiver went
through several stages (current comparators, degeneration, resistive feedback,
keepers); peaking overshot the postamble release and latched the output high at
idle. Fix: a constant-gm bias, a resistor-loaded NMOS pair that keeps the pair out
of triode at an idle bus, two mirror amplifiers of opposite sense whose systematic
offsets cancel, and the output taken straight from one of them (its low level sits
at 0.17 to 0.28 V). The slow delay is 157 ps into 9 fF.

**Mirrors of unequal width.** A tail drawn 6 times a 4 um reference carried 8.4
times its current. Cause: the model's threshold falls with width. Fix: mirrors of
identical fingers.

**CTLE boost and DC gain.** The first sizing gave 7.8 dB at 0.8 GHz with the
peak at 1.45 GHz; more degeneration for boost took the DC gain to 0.83 at slow.
Fix: 0.55 pF of degeneration (zero near 95 MHz) with 3.0 kohm against 2.0 kohm
loads, which gives 10.8 dB and a DC gain of 0.91 to 0.95.

**CTLE output offset.** Split tails at L 0.5 um gave 6.9 mV sigma at the output.
Cause: a tail current error reaches the output almost in full. Fix: tails at
L 2 um and 2 um wide loads, 4.7 mV.

**CTLE input switch.** A 4 um PMOS and 2 um NMOS series switch lost 1.15 dB at
slow with the pad at 0.64 x VDDQ. Fix: 8 um and 4 um, 0.39 dB.

**Slicer resolution.** The first StrongARM resolved 20 mV in 374 ps at slow.
Fix: a wider pair and tail and a faster NAND latch, 226 ps.

**Slicer trim.** Digital current legs gave no monotonic 2 mV step, legs on one
input compressed, sign lines and trim lines bounced at the clock edge, and
switches below the legs delayed them. Fix: each trim unit is a leg on both inputs
(current and no gain), switches above the legs as cascodes, a driver for each sign
line and a MOS capacitor on each trim line. The step is 1.7, 2.2 and 3.0 mV at
slow, tt and fast, with a reach of at least 49.8 mV.

**Slicer memory.** The threshold moves by 0.5 to 2.5 mV against the previous
decision. Cause: the NAND latch's PMOS load depends on its drain. Buffering removed
it but cost 85 ps at slow, so it was kept and is reported.

**CTLE pair and tails in triode over the pad's swing.** The first CTLE on the ctle
bench at tt had -122 mV of headroom with the pad at VDDQ, DC gain 1.27, 0.93 and 0.44
at the low, middle and high levels, and 5.7 dB of boost at the low level. Cause: a
0.48 V load drop put the output common mode at 0.72 V, and the DQ-side source follows
the pad. Fix: a PMOS bleed carries 70% of the pair current, which lifts the output
common mode to 1.05 V at tt with 0.6 kohm loads; the pair is 110 um at L 0.2 um, whose
lower threshold leaves the tail its room at the low level; the tails are wide at L 1 um.
Headroom is 80, 60 and 76 mV at tt, slow and fast.

**Tail output resistance moved the output common mode.** With L 0.3 um tails the gain
spread over the pad's levels was 0.21 to 0.25. The DQ-side tail current changed by
35% between the low and high levels, which moved the common mode by 50 mV and put the
bleed into triode. Fix: L 1 um tails, spread 0.13, 0.07 and 0.18.

**Bleed leaves saturation at the top of the swing.** The PMOS bleed's Vdsat is
0.19 V or more, so with 0.15 V of load drop the bleed on the high output goes into
triode. Not fixed: it costs up to 18% of DC gain at the pad's low and high levels
(fast), inside the 0.2 row.

**Constant-gm bias for the CTLE dropped.** It held DC gain at 0.86 to 0.97 over
corners but raised the slow current to about 2.0 mA, whose higher Vgs took the
DQ-side tail's room at the low level (33 to 40 mV of headroom at slow). The rppd
reference was kept, which leaves slow with a DC gain of 0.81 at the middle level.

**CTLE input switch at the pad's low level.** The 8 um and 4 um switch lost 2.9 dB at
0.8 GHz into the wider pair at 0.56 x VDDQ at slow. Fix: 32 um and 8 um, 0.43 dB.

**Pad capacitance of the one-rank leg.** The off one-rank leg adds about 110 fF at
each pad (dq_term design deck, tt: 171 fF rising to 281 fF with both legs off), from
its 200 um PMOS switch. A narrower switch would take a larger share of the leg and
be less linear, so it was left.

**Slicer trim reach at slow at a higher common mode.** With the input at 0.9 V the
reach at slow was 38.4 mV, under the specification's 40 mV. Wider trim legs (36.7 mV)
and wider trim switches (31.3 mV) made it worse. Fix: a 10 um input pair in place of
12 um, which gives 50.5, 67.8 and 88.9 mV at slow, tt and fast at 0.9 V, and 296 ps
for 20 mV at slow.

**Slicer trim reach at the CTLE's common mode.** Once the slicer bench drove the
pair at the redesigned CTLE's output common mode (VDD - 0.15 V, 0.99 V at slow) from
its measured output impedance (334 ohm and 283 fF a side), the 10 um pair reached
38.1 mV at slow (``signoff sim ... slicer --corner slow``, schematic). The pair
carries more current at the higher common mode, so the trim legs move the threshold
less. Doubling the trim switches (32.3 mV) and widening the legs (36.4 mV) made it
worse, likely from the capacitance that each enabled leg adds to the pair's drain.
Fix: an 8 um pair, 53.6, 61.1 and 65.8 mV at slow, tt and fast, with 243 ps for
20 mV at slow.

**Slicer trim reach at slow transistors and -40 C.** At slow_cold the trim reached
33.0 mV, because each leg's offset scales with the pair's overdrive, which is
smallest there. Legs and switches 1.47 times wider (a 0.22 um unit) cut the reach to
28.1 mV, because each enabled leg adds capacitance to its drain node as fast as it
adds current. A 6 um pair reached 58 mV, but at slow_cold 20 mV at code 31 did not
resolve and code 63 took 494 ps, because the trim current swamps the narrower pair's
at full code. Fix: the legs take their gates from vdd, so their current no longer
follows the input's common mode: 58.9 mV at slow_cold and 85.0 to 95.0 mV at the
locked corners (``signoff sim benches/crossed.toml slicer`` and ``signoff sim
signoff/taprill.toml slicer``, 2026-12-23, schematic), with an LSB of 2.8 to 3.5 mV
at the locked corners (1.9 to 4.2 mV at the crossings) and at most 3.33 mV of offset
after trim over 20 mismatch samples at each locked corner.

**Slicer's falling q at slow.** The slicer bench took the earlier of q and qb, which
is always the output rising through the SR latch, while the demux takes q and a
falling q crossed 381 ps after the clock at slow. Fix: setn and resetn each drive a
skewed inverter and a pull-down on q and qb, and the bench judges the later output:
228.9, 299.7 and 182.1 ps at tt, slow and fast (same runs). The margin at slow is
0.3 ps, and the 1 fF estimates on the new set and reset nets are about a quarter of
the extracted 3.6 to 4.1 fF, so the drawn pair misses there (303.5 ps at tt and
429.8 ps at slow extracted).

**Slicer resolution at slow transistors and -40 C (open).** At slow_cold 20 mV
resolves in 373.3 ps on the earlier output and 426.1 ps on q falling, against 300
ps. An SR latch of 2.5 um and 0.35 um gave 357 ps, latch devices of 2 um and 2 um
385 ps, and the skewed pull-downs above 373 ps, each at code 63 where it is worst.
Cause: at -40 C and 1.14 V setn and resetn hang near 0.55 V, where both latch device
types are barely on, so the latch grows its difference with a time constant of about
85 ps, and at the full codes the trim current and the input act at different times,
so the latch starts that phase with about a quarter of the imbalance it has at code
0. Sizing moved the result by only 5%, so the fix needs another latch or another
trim mechanism.

**DQS line's block run stopped at slow with the new slicer output stage.** In the
clean-clone CI run of e3b7c2e the lane and model benches stopped at slow in the DQS
line's table run (``timestep too small`` at 47.5 ns, on the supply branch), after 376
CPU-s for a quarter of the run. That run loads the line with both slicers, whose
inputs were tied together. Cause: with equal inputs and no mismatch each latch stays
balanced through its whole evaluation, and the new pull-downs on q and qb are the
only change in that run's circuit since it last passed at slow. Fix: the loading slicers' inputs sit 20 mV apart in the
lane's line run, the DQS line's design deck and the delay bench's burst run. The slow
line run of that CI folder, rerun by hand with the split (ngspice, 2026-12-23), ran to
the end in 251 CPU-s and 18596 time points.

**Untrimmed slicer offset above the plan's sigma.** Over the 20 tt mismatch samples
the fall slicer's untrimmed offset has a sigma of 13.3 mV (the rise slicer 9.6 mV),
against the 8 mV of the plan's trim budget and 4.4 mV for the input pair alone; at
slow the slicer also sits about +8 mV off at code 0 with no mismatch. The trim reach
still covers every sample (residual 1.8 mV at most), so no row is missed, but the
budget is thinner than planned. Open.

**Slicer search memory.** With both slicers evaluated in one transient, two searches
of code 0 in one run differed by 1.3 mV. Fix: each slicer is searched from an
operating point in which it precharges, with its latch started at 0; repeats agree
within 0.1 mV, and a difference over 0.5 mV fails the run.

**Trim steps from mismatch.** In a tt mismatch sample simulated at every code, single
trim steps ranged from 0.76 to 5.8 mV, with large steps at the carries into bit 3; the
minimum legs carry about 22 mV of threshold sigma each. The slicer bench interpolates
between five simulated codes, which is off by up to 4.1 mV in that sample. The
residual stays within one local step, so the offset row holds.

**Slicer bench cost (open).** Every operating point of the slicer search needs gmin
stepping, and a sample costs about 151 CPU-s against the 60 CPU-s of the plan. The
search sees the demuxes as their input capacitance; the strobe_buf bench runs them
whole.

**Corner lines in a block deck.** The first slow run of the slicer bench ran at 25 C,
because the deck's own ``.temp`` and supply parameter stayed after signoff's corner
header. Fix: the block benches leave temperature and supplies to the corner.

**vref_gen settling at slow.** A code step settled in 53.5 ns at slow. Fix:
wider tree switches and less decoupling (34.7 ns in the final block).

**vref_gen end pieces.** Single end resistors sized by hand put code 0 at
-0.09 LSB. Cause: the model's width offset. Fix: the ends sized from a measured
operating point; their contacts drift code 0 by about 0.5 LSB over corners, which
VREF training takes up.

**dq_term spread.** Not a miss of a limit: the leg is +15.3% at slow and -13.2%
at fast, more than the rppd alone, because of the PMOS switch. A wider switch
costs pad capacitance, so it was left.

**CTLE at the crossed corners, level shift not taken.** At slow_cold the input
switch costs the boost (5.80 dB), and at fast_hot the DQ-side pair leaves
saturation with the pad at VDDQ (-22.3 mV of headroom). A first mend put an rppd
divider in front of each gate, so that both gates see 0.7 of their input's
distance from 0.8 x VDD, with a 1.2 pF MIM across the DQ-side resistor, a bleed
held by a replica loop and longer tails. It met every row of the ctle bench at tt,
slow, fast and the four crossings (``signoff sim benches/crossed.toml ctle``,
2026-12-23, schematic: boost 8.07 dB at slow_cold, headroom 54.2 mV at fast_hot).
It was not taken. Cause: the MIM makes a shelf near 8 MHz, so about 2 dB of the
boost is gain that the data's low-frequency content sees as well. A 100 mV pad
step was still settling 30 ns later (0.123 V at 6 ns, 0.107 V at 30 ns), which after
an idle bus moves the first bits of a burst, and with a flat divider the boost at tt
fell to 5.8 dB. The replica loop's amplifier also sat at the edge of triode, and the
bleed stayed out of saturation at every corner. Fix: boost from the degeneration
zero alone and the input switch mended on its own (next note). The pair's headroom
at fast_hot (-22.3 mV) is still open and needs another means.

**CTLE input switch cold and slow.** The pass pmos sat in a well at vdd, so at the
pad's low level (slow, -40 C) it carried about 0.5 V of back bias and lost 2.38 dB at
0.8 GHz. Fix: the pmos has its own well, tied to the pad through a small pmos in
mission mode and pulled to vdd in calibration, and the switch shrank to 24 um and
4 um. The ctle bench gives 7.44 dB at slow_cold (7.32 dB one-rank) and a switch loss
of 0.74 dB there, with the operating point unchanged at every corner and 15 to 19 fF
less at the pad (``signoff sim benches/crossed.toml ctle`` and ``signoff sim
signoff/taprill.toml ctle``, 2026-12-23, schematic). A first edit dropped the two
calibration shorts with the old switch, so in calibration gate_dq floated 0.27 V off
VREF and the calibration offset read -297 to +131 mV; the shorts were put back.
With the well tied straight to the pad, the pad reached gate_dq through the drain
junction in calibration and the isolation fell to -22.5 dB, which is why the well is
switched to vdd there.

**CTLE gain spread at fast transistors and slow passives (open).** At
fast_slow_passives the gain spread is 0.211 against 0.2, because the pad-side bleed
drops into triode at the top of the output swing at the low level (59 mV across
it). A narrower bleed (0.8 of its W/L) gave 0.186 but cut the headroom there to 50.3
mV, 0.85 of it gave 0.193 and took fast_hot to -25.8 mV, and a 2.6% higher mirror
ratio gave 0.159 but a DC gain of 0.779 at slow (scratch runs of the ctle bench,
2026-12-23). Lowering the output common mode would mend it, but the high level's
headroom forbids it, so it waits for the headroom fix above.

Deserialiser
------------

**Reset flip-flop released with the clock high.** The fall demux, whose clock
idles high, left frame in a wrong state. Cause: the master latch kept a 1 under
reset. Fix: a NAND with the active-low reset in the master and a NOR with the
active-high reset in the slave.

**first raced wclk.** The first-of-burst flag read 1 on every second word. Cause:
it was loaded from a counter bit that changes on edge 9 itself. Fix: it is loaded
from a bit that does not change on edges 5 or 9.

Logic and model
---------------

**Reset bench blind to an unclocked domain.** The first benches held rst_ni low from
time zero, so Icarus saw no falling edge, and the read FIFO's write side, clocked only
by the idle word clocks, stayed unknown while the count of unknown outputs was 0.
Fix: the benches start rst_ni high and pull it low at 1 ns.

**Offset calibration stopped by its own bursts.** Every training of the Verilated
logic on the link model ended 8 cycles into offset calibration with a read time-out.
With cal_en on, clk800 clocks the strobe path, so both demuxes deliver words whether
or not a read is outstanding, for the line's latency after cal_en falls too, and the
stray-burst check counted them. Fix: bursts are not stray from cal_en until the
frame_rst that follows it.

**Gate window's late end only checked after the other rank.** Rank 0's gate opened
60 ps (tt) and 141 ps (slow) after the last opening that passes edge -2 of a read
after an idle bus. The window was searched with alternating reads only, and edge -2
after idle comes about 90 ps earlier; the data cannot show it, because the enable
stands in for edge -2. Fix: the window ends 7/32 tCK before edge -2 found after an
idle bus, which covers the latch's open latency (230 ps at slow).

**Window early end missed the latch that closes last.** In the three- and four-rank
modes the gate margin was -0.25 ps at tt and -37 ps at slow. Window probes followed
only rank 0 or the last rank. Fix: probes follow the other rank whose edge -2 comes
last, and the rank itself at tCCD + 2.

**Reads 9 tCK apart ended with missing.** The DQS and VREF steps read one rank at
tCCD + 2 = 9 tCK while its gate still sat at its idle placement, before the previous
burst's latch had closed. Fix: those steps read no closer than 10 tCK, and the window
step refuses 9 tCK with its window flag.

**First-edge trim clipped by its own range.** Centring the trim between the passing
codes gave code 8 on every rank where the reference arithmetic gives 7, because the
bit-0 window was wider than the trim's range. Fix: bit 0 is judged at both edges of
the bit+2 eye's DQS codes, and the pass counts give each centre.

**Deep launch path.** Yosys's generic map showed 95 gate levels from the last read's
start time to the code queue, against a 5 ns clock. Fix: the head read waits a cycle
in flip-flops while its earliest start and code hold are computed (57 levels). No
timing run against the kit's library has been made yet.

**Pulse fit missed sharp edges.** A synthetic response with 150 ps edges and a step
in its tail came back up to 30 mV off at single taps, because taps 1/16 UI apart with
linear interpolation cannot follow it. The test response now has 300 ps edges and a
continuous tail, held to 3% of its peak.

**Install export refused with the Verilated library.** verilate() puts build-tree
include paths on its target, so CMake's install(EXPORT) would not generate. The model
is installed with a pkg-config file instead of an export set.

Board
-----

**Equal stubs cannot give 3 dB between ranks.** With equal stubs and 1 cm
between slots the ranks were at most 0.6 dB apart at 0.8 GHz. Fix: the rank 1
DIMM routes its DRAM 6.5 cm from the connector, and the loss per cm is about ten
times that of plain FR-4, standing in for connectors, vias and packages.

**DQS pair lossier than DQ.** A 36 ohm odd mode against the 40 ohm terminations
added 0.35 dB. Fix: a 40 ohm odd mode, with the mutual capacitance split at both
ends of each cell.

Slicer pair layout
------------------

**Slicer layout, offset from unequal wiring.** The first drawn pair (rows by
function) put the trip at code 0 between +20 and +30 mV at tt, with no decision
below that inside the bench's window. Cause: midp and midn differed by 2.3 to 4.5
fF, setn and resetn by 1 fF, and a clock column on one side put 1.45 fF more clock
on resetn than on setn. The StrongARM moves its threshold by more than 20 mV for
2.3 fF extra on midn or 1 fF extra on resetn (schematic at tt, one added
capacitor). Fix: each StrongARM mirrored about its own axis, with split tracks,
twin columns and the clock on the axis. The imbalance is now 0.23 fF at most, and
the tt trip at code 0 is -3.5 mV.

**Extracted slicer too slow.** The first drawn slicer resolved 20 mV in 341
ps at tt (schematic 192), and at slow 20 mV past zero takes 340 ps, so the trip
search finds no decision inside its window (``signoff run
signoff/slicer_pair.toml``, 2026-12-21). Cause: the extracted loads (midp 10.8
fF, setn 10.3 fF, q 8.8 fF, tail 43 fF) are 7 to 10 times the schematic's
estimates. A tighter layout alone would not bring slow under 300 ps; the latch or
its SR latch load must change.

**Trim reach on the extracted netlist (open).** At tt the reach toward code 31 is
32.5 mV (schematic 61.1), under the 40 mV of trim_range, and 32.7, 32.3 and 34.4 mV at
tt, slow and fast with the present latch. The wiring on the leg and select nodes (11 fF
on each leg node) is the likely cause, and 50.7 fF lies between inp and inn; it was
not isolated.

**Fall slicer at fast, code 63.** The fall slicer gave no new decision in the 20 mV
resolution run, although its trip search had passed. Cause: the search read the
outputs 0.78 ns into its run, before the extracted pair had decided, so it placed
the trip points wrongly (code 0 at +20.9 mV against -10.2 mV with a later read). Fix:
the outputs are read at 1.08 ns and the resolution run ends at 5 ns. The schematic's
trim reach moved from 61.1, 53.6 and 65.8 mV to 63.6, 57.8 and 68.9 mV at tt, slow
and fast, from this change and the new latch together.

**Extracted slicer too slow, where the time goes.** On the extracted pair at slow
(code 31, 20 mV past the trip point) the pair's drains and the tail reach ground about
80 ps after the clock while setn and resetn are still at 0.75 V. Both then sit near
0.55 V, where the latch devices have little gain, and their difference grows with a
time constant of about 60 ps; the SR latch turns only once the winning side is under
about 0.35 V. Taking the extracted wiring off setn and resetn gave 224 ps against
about 400 ps, and off q and qb as well 200 ps, while the tail's wiring was worth only
21 ps. The wiring on setn and q sets the delay, not the devices.

**Extracted slicer too slow, first fixes (open at slow).** The SR latch PMOS now sit
in the precharge row beside the latch PMOS and the SR latch is drawn mirrored, so
its setn gate shares the latch's gate track (setn 10.3 to 8.7 fF, q 8.8 to 8.5 fF).
The latch NMOS went from 2u to 3u (34 ps at tt, extracted) and the latch PMOS from
0.6u to 1.5u (18 ps at slow). ``signoff run signoff/slicer_pair.toml`` (2026-12-21,
extracted) then gives 256.0, 358.8 and 185.7 ps at tt, slow and fast. At slow, code
31, a 4u latch NMOS gave about 400 ps, a 2.4u latch PMOS 325 ps and a doubled SR
latch NMOS 336 ps. An SR latch at 2.2u and 0.7u gave 247.0, 347.7 and 178.5 ps
extracted, but on the schematic at fast the fall slicer then made no new decision at
code 63 (trip points 62.6 and 74.8 mV), so it went back to 1.5u and 0.5u. The
schematic keeps its cw_ estimates, because with the extracted values it misses
slicer_resolution at slow (322.0 ps).

**Clocked trip point against the operating point's (open).** Each search step starts
from an operating point with the clock low, where the tail floats to 0.90 V and the
enabled legs to 0.94 V (schematic with drawn loads, slow, code 63). After one
decision and 1.2 ns of precharge they are only at 0.64 and 0.66 V, so on the extracted
pair at slow and code 63 the trip point of the resolution run lies about 15 mV above
the searched one (no decision 15 mV past it, 416 ps at 20 mV, 318 ps at 30 mV). In
the lane, the first decision after the clock rests sees another threshold than the
ones after it.

**Slicer bench, low output under ground.** The extracted netlist leaves rise_q at
-0.4 mV, which the deck's ``qr < 0`` check took as a failed measure, so the run
quit. Fix: the unset value is -10, and only values under -5 count as failed.

Logic flow
----------

**Logic misses setup at slow (open).** At 200 MHz, slow, 5% derate, after the
clock tree with estimated parasitics (``flow/run.sh`` through ``signoff sim``,
2026-12-21), the PRBS error and bit counters (``u_command.u_prbs.errors_o``,
``bits_o``) and ``u_seq.u_r2r.covered_q`` miss setup by about 1.9 ns. Cause: too
much logic in one cycle (a 16-bit compare, a population count and a 32-bit add,
and mux4 chains on the rank tables). An unbounded repair pass moved the worst
slack only from -2.04 to -1.85 ns in 810 moves. Fix: the error bits are registered,
then their population count, then the add, so ERRORS and BITS settle two cycles after
the burst; the upper 16 bits of ERRORS take a registered upper + 1 when the lower half
carries, because a burst adds at most 16 and two carries are more than 4000 bursts
apart; the rank-to-rank gap step takes the rank mux, then the order and span, each in
its own cycle. In OpenSTA on the Yosys netlist after OpenROAD's repair_design and
repair_timing without placement (ideal clocks, 2026-12-21) these endpoints keep +0.51,
+0.51 and +0.34 ns at slow, and the worst clk_i path is now u_command's launch logic
(``next_cycle`` to ``release_q``, -1.88 ns), which has not been through a flow run.

**Error count still long after the first pipeline step.** With only the population
count registered, the 32-bit add still missed setup by 0.67 ns at slow in the same
estimate, because a 5-bit increment rippled through all 32 bits. Fix: the carry
split above.

**Population count behind the result queue's head mux.** When the count read the
checker's error bits directly, its register kept only +0.016 ns at slow, because the
bits came through the result queue's 16-entry head mux and the XOR first. Fix: the
error bits are registered before the count.

**Hold repair at fast put delay on the gate's outputs.** In the flow's two-corner
session clk800 took the slow corner's mean clock arrival at both corners, so hold
repair at fast inserted about 1.5 ns of delay cells on the code outputs, which left
0.08 ns of setup at slow, and ``rd_start_o`` kept -0.67 ns of hold. Fix: that
session uses the fast corner's arrival; not yet through a flow run.

**Bounded setup repair left a buffer chain (open).** With ``-max_iterations 300``,
39 rebuffer cells ended up in series from ``result_head_q`` to ``result_o[20]``,
giving -3.65 ns at slow against -1.89 ns in the flow's own report. Cause not found.

**Flow far over its CPU budget (open).** Synthesis gives 33,853 cells and 4,342
flip-flops (1,973 in ``u_regs``, 1,198 in ``u_command``). Global routing took 1,469
CPU-s (about 10 minutes of it pin access) and detailed routing was stopped at 80%
of its first pass after 5,236 CPU-s, against the plan's 10 minutes for the flow.
Fix to make: a smaller logic (register file, command queues); until then the bench
runs by hand. The register file now keeps flops only for the fields that the register
map defines, which takes Yosys from 4,342 to 3,189 flip-flops (u_regs 2,097 to 748)
and 24,729 to 20,580 cells; the flow has not been run again.

**Incremental build does not link after an RTL change (open).** After a change in
rtl/, ``make build`` failed to link ``taprill_link`` with undefined
``Vtaprill_top___024root___eval`` and similar symbols, and a second ``make build`` did
not help, because Verilator split the new model into other files than the list CMake
kept from its last configure. Deleting
``build/cmake/model/CMakeFiles/taprill_rtl.dir/Vtaprill_top.dir`` and building again
works; a clean build (as in CI) is not affected.

**Word capture against wclk.** demux4 loads its word register on the rising wclk,
and the logic wrote its word FIFO on the same rising edge, so it would have taken the
previous word or raced the new one. The link model hid it by presenting the word
0.25 tCK before wclk rose. Found by reading demux4, the SDC and the model against each
other while writing the SDC. Fix: the FIFO writes on the falling wclk, as the demux4
design deck and the lane's word measurement already assumed. With the pulse as drawn
(0.44 ns at fast, words settled 0.12 to 0.34 ns after the rise) an SDC written from
the demux4 deck's figures left -0.39 ns of setup on every word input at slow (OpenSTA
on the Yosys netlist, ideal clocks), because the write-enable mux (0.17 ns), the
flop's setup (0.20 ns) and 0.1 ns of uncertainty take more than the pulse leaves. Only
the devices that delay the pulse flop's clear (Xran, Xrbp1) now have a 1.5 um channel,
which makes wclk 0.99 ns wide at fast while the flop is still free at least 2.47 ns
before the next word. The same check then leaves 0.148 ns at slow and 0.382 ns at
fast. The model places the word 345 ps after the rise and the fall 988 ps after it.
The lane and the routed flow have not run with the wider pulse yet.

**Bit 0 at a rank switch averaged with the read after idle.** The lane's
``rank0_bit0_phase_ui`` was the mean over every burst of rank 0, so the first read of
the run, which follows an idle bus, went into the figure of the rank switch, and the
after-idle burst's early edge (-0.07 UI at tt) pulled the mean from about 0.11 to
0.07 UI. Found while splitting the lane into two runs, where the same mean would have
taken two after-idle bursts of four. Fix: a rank's bit-0 figure takes only the bursts
that follow the other rank's, and the idle figure takes the worse of the runs' first
bursts. On that figure rank 0 at tt is about 0.11 UI late (the lane split run of
2026-12-21 at tt), because one first-edge trim a rank cannot centre both cases: after
idle the first edge crosses about 0.18 UI earlier than after the other rank, and the
reference routine splits that spread while its estimate of the switch case was 24 ps
early. Fix to make: a first-edge trim chosen by the read's history (after idle or
after the other rank), in the logic and the model.

**Last word cut off at slow.** In the clean-clone CI run of 3385301 the slow lane
lost one word: the fall demux's last wclk of the first run rose at 92.26 ns and, at up
to 2.1 ns wide at slow since the pulse was widened, had not fallen when the run
stopped at the stimulus's end (94.23 ns), so the word was never written. Fix: the lane
runs go on 3 ns past the stimulus's end. That first run at slow, run again by hand
with the tail and measured with the CI run's second run, gives 0 lost words.

**One lane run on CI's longest path.** The whole transistor lane ran as one ngspice
run of 8 reads (231 UI, about 3500 CPU-s) after the block runs, so the lane bench took
93 minutes of wall time in a clean-clone CI run against its 100-minute limit. Fix: two runs of four reads side by side, each with its
own idle lead-in, the second continuing the PRBS7 sequence and opening with the other
rank. The lead-in is paid twice (302 UI in all, about 15 CPU-s a UI, unchanged), so
the lane costs about 30% more CPU and takes about 40% less wall time.
