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
aims at.

**Operating point of the whole lane.** The first lane run stopped with
gmin stepping, source stepping and the transient operating point all failing.
Cause: many latches with two stable states, and the PMOS-only tree of vref_gen,
which converges slowly from any start. Supplies ramped from zero gave a clean
start, but the delay lines' starving bias then took about 60 ns to settle, and the
gate delay line passed no pulse for the first reads. Fix: the benches start from a
DC operating point with KLU, and set the DQS receiver's output low by a
``.nodeset`` (the receiver holds its state at zero differential, and every
postamble leaves it low); dynamic gmin stepping then converges.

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
fast then needs 24 nodes of about 60 ps each even when unloaded. A second design
with fewer, more heavily loaded stages, a buffered gate input and a resized clock
buffer was started and not finished, so it has no result. The lane at slow
(``signoff sim signoff/taprill.toml lane --corner slow``, 2026-12-20, schematic)
confirms the cause: the latency is 3.01 UI at code 0, the routine can only choose
code 0, every bit is sampled about 0.5 UI late and 66 of 128 bits are wrong. The
far-rank eye itself is open at slow (401 mV, 0.84 UI). Until the slow corner
trains, its rows stand in ``signoff/pending``.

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

**Gate clock power.** The gate code flip-flops drew 418 uA of clock current at
tt. Fix: a latch-based clock gate, so they switch only on the load edge (319 uA
idle). The placement flip-flops still clock every cycle, and the gate uses about
0.8 mW against the 0.5 mW of the plan.

**Clock buffer skew with the real slicer load.** strobe_buf was sized for a
15 fF slicer clock; the slicer presents 31 to 35 fF, which moves the skew between
clk and clkb by about 1.5 ps a fF. The resize is part of the strobe-path work
above.

**Cross-coupled pair between clk and clkb.** A pair meant to pull the crossings
together made the skew worse (-24 ps at slow). Cause: it loads the later edge
while fighting it. Fix: no pair; the one-stage clkb path is sized against the
two-stage clk path.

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

**vref_gen settling at slow.** A code step settled in 53.5 ns at slow. Fix:
wider tree switches and less decoupling (34.7 ns in the final block).

**vref_gen end pieces.** Single end resistors sized by hand put code 0 at
-0.09 LSB. Cause: the model's width offset. Fix: the ends sized from a measured
operating point; their contacts drift code 0 by about 0.5 LSB over corners, which
VREF training takes up.

**dq_term spread.** Not a miss of a limit: the leg is +15.3% at slow and -13.2%
at fast, more than the rppd alone, because of the PMOS switch. A wider switch
costs pad capacitance, so it was left.

Deserialiser
------------

**Reset flip-flop released with the clock high.** The fall demux, whose clock
idles high, left frame in a wrong state. Cause: the master latch kept a 1 under
reset. Fix: a NAND with the active-low reset in the master and a NOR with the
active-high reset in the slave.

**first raced wclk.** The first-of-burst flag read 1 on every second word. Cause:
it was loaded from a counter bit that changes on edge 9 itself. Fix: it is loaded
from a bit that does not change on edges 5 or 9.

Board
-----

**Equal stubs cannot give 3 dB between ranks.** With equal stubs and 1 cm
between slots the ranks were at most 0.6 dB apart at 0.8 GHz. Fix: the rank 1
DIMM routes its DRAM 6.5 cm from the connector, and the loss per cm is about ten
times that of plain FR-4, standing in for connectors, vias and packages.

**DQS pair lossier than DQ.** A 36 ohm odd mode against the 40 ohm terminations
added 0.35 dB. Fix: a 40 ohm odd mode, with the mutual capacitance split at both
ends of each cell.
