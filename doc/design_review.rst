Design review
=============

The plan was read by reviewers who had no part in it, each given only the
requirements, the plan and the locked limits. They worked cases through it by
reading and arithmetic, and one of them checked device questions with small
stand-in circuits of its own in ngspice. Findings 1 to 19 came from those
readings and were fixed in the plan before any block was designed. A second
reading of the plan added cases A to E, and the gate's benches added cases F and
G. Findings 20 to 28 came from a review of the first transistor lane and a
reading of the revised plan, and findings 29 to 42 from a review of the trained
lane's first round (netlists, a clean-clone CI run, single-block decks at the
locked and crossed corners) and a reading of the plan revised after it. The
table keeps each failing case, its severity, the fix, and the test or run that
covers it now. Where the covering test belongs to a part that is not built yet,
the row says so and the part stands in ``signoff/pending``.

"Lane" below is the ``lane`` bench of ``signoff/taprill.toml``: block
characterisation at the corner, the reference codes, then the transistor lane
with 8 alternating bursts in two runs of four, one opening with each rank, at tt,
slow and fast. "Logic bench" is its ``rtl``
bench: the Verilated logic trained and run on the C++ link model over the
characterisation files in ``tests/cases`` (synthetic for now). Figure and case
names are given as printed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow, the strobe path is 1 to 2 UI longer than the DQ path, so with 16
       strobe edges bit 0 is never sampled and the last edges sample the idle bus.
     - blocking
     - The 1 tCK preamble gives two edges before the data, and strobe edge j
       samples bit j+2 with the strobe latency trained to 2.5 UI.
     - Lane: ``rank0_latency_ui``, ``rank1_latency_ui`` and
       ``rank*_latency_code0_ui``; all 16 bits of every burst are compared (``bits``,
       ``errors``). Rows ``dqs_code0_margin`` and ``dqs_full_margin`` hold L at code
       0 and at full code 0.1 UI outside the bit+2 eye at every corner (finding 20).
       Logic bench case ``wrong_edge_pairing`` (a strobe 1.25 UI late must be flagged
       by DQS training).
   * - 2
     - Gate training: coarse steps equal the DQS period, so every coarse slot can
       sample DQS in its low half and the burst is never found.
     - blocking
     - The coarse sweep is repeated at fine codes spread over the range.
     - Logic bench: ``arrival_sweep_tt``, ``_slow``, ``_fast`` and ``_fast_fine_x1``
       to ``x4``, each rank's arrival swept over one tCK in 64 steps.
   * - 3
     - At fast, a 1.25 ns gate fine range cannot find one edge from two adjacent
       coarse slots, so cpt and the gap are wrong.
     - blocking at fast
     - gate_delay has 9 bits and at least 2 tCK of range at fast.
     - Logic bench arrival sweeps with cpt within 2 codes. gate_delay is 9 bits; its
       table at every 16th code comes from the lane's gate run at each corner. The
       every-code ``gate_range`` figure comes from the delay bench, which runs by
       hand (``make delay``, 5000 to 8000 CPU-s a corner) and is pending in CI.
   * - 4
     - The fall slicer decides bit 15 on the last gated edge, so no later edge
       captures it and the lane compares at most 120 of 128 bits.
     - blocking
     - The gate passes 18 edges, data edges 14 and 15 only flush, and the demux
       sequencer counts 9 edges and loads word 2 after the 8th sample.
     - Lane: ``bits`` counts all 128 bits of 8 bursts; ``lost_words`` and
       ``flag_errors`` are held to 0 by the rows ``lost_words`` and ``first_flag``;
       the lane runs go on 3 ns past their stimulus so that the last word's wclk,
       up to 2.1 ns wide at slow, falls inside the run. Logic bench case
       ``isolated_read``.
   * - 5
     - Calibration, gate sweeps or a reset mid-burst leave the word clock and the
       edge counter out of step, and every later word mixes two bursts.
     - serious
     - frame_rst clears the gate's counter and latch and the demux framing; the
       demux sequencer stops by itself after 9 edges; words carry a
       first-of-burst flag; the checker is aligned.
     - The gate and demux4 clear on frame_rst and the lane applies it before the
       first read. The read FIFO pairs words by their first-of-burst flags and is
       flushed when cal_en falls and on frame_rst (tb/unit.sh, read FIFO bench, run
       by hand); logic bench case ``burst_cut_to_5_edges``. The FIFO writes each
       word on the falling wclk, after demux4 has loaded it on the rising one, and
       the read FIFO bench has a case with words that change just after the rise. A cal_en drop in each
       framing state and a reset mid-burst are not covered yet.
   * - 6
     - A fixed VREF does not track the DRAM driver against the terminations, so
       the eye centre moves 13 to 33 mV off VREF at slow and fast.
     - serious
     - vref_gen is a 64-step rppd DAC and the common code maximises the worst
       rank's margin.
     - Lane: ``far_eye_centre_offset_mv`` at every corner. Logic bench cases
       ``threshold_error_plus_30mv`` and ``threshold_error_minus_30mv``.
   * - 7
     - Four-rank training costs 477 us against 400 us with result-driven loops.
     - serious
     - Training bursts are issued back to back and consumed by tag.
     - The logic issues training bursts back to back and consumes results by tag.
       The logic bench gives 169.9, 178.4 and 170.3 us of training in the worst
       mode (2D2R2R) on the synthetic characterisations of tt, slow and fast. The
       ``model`` bench runs it on the characterisation measured at the corner:
       177.3 us in 2D2R2R at fast (``signoff sim signoff/taprill.toml model --corner
       fast``, 2026-12-22). At tt no mode case trains (finding 20), so the
       ``training_time`` row stands in ``signoff/pending``.
   * - 8
     - Every-code delay sweeps in several benches put CI near its limit.
     - serious
     - Every-code sweeps only in the delay bench; the lane uses every 16th code.
     - The lane's gate and strobe runs use every 16th code; the lane prints the CPU
       seconds and the rusage counts of each of its runs. The every-code delay bench
       rests each code only for its own delay and costs 5000 to 8000 CPU-s a corner
       (``make delay``), so it runs by hand, outside CI (pending).
   * - 9
     - At a 0.9 ns rank spread the clearance after rank A's last edge is 350 ps,
       not 975 ps.
     - serious
     - Gap rules restated; the gate opens 0.4 tCK before the preamble. In
       simulation edge -2 comes early and the latch closes about 0.3 tCK after
       the last edge, so the reference routine now places each rank's gate in
       the middle of its window at the tightest switch, from the gate's measured
       opening and closing times, and raises the guard if a window is narrower
       than 0.1 tCK.
     - Lane at the computed gap at every corner (``gap_over_base_tck``, ``errors``,
       ``code_rank*_gate_margin_ps``); ctest ``model_reference`` (window placement
       and guard raise); logic bench mode cases check each rank's gate margin against
       the reference routine's window. The ``model`` bench gives tCCD + 2 in every
       mode case at fast; at tt no case trains (finding 20), so ``trained_gap``
       stands in ``signoff/pending``.
   * - 10
     - dq_term misses +-10% over corners from the rppd spread alone.
     - minor
     - 40 ohm at tt with the spread left in; VREF training takes up the shift.
     - Lane at slow and fast (``errors``, ``far_eye_centre_offset_mv``).
   * - 11
     - Edge -2 rises from a zero-differential bus and crosses early, so bit 0 is
       sampled up to 0.36 UI early.
     - blocking
     - A per-rank first-edge trim in the gate delays only the first rising edge.
     - Lane: ``rank*_bit0_phase_ui``, ``rank*_bit1_phase_ui`` and
       ``rank*_data_phase_ui`` at every corner; the rows ``bit0_phase_rank0`` and
       ``bit0_phase_rank1`` hold bit 0 within 0.1 UI of its eye centre, a rank's
       figure taken only from its bursts that follow the other rank's, and
       ``bit0_phase_idle`` holds the worse of the two reads after an idle bus. On
       these figures bit 0 of rank 0 at a switch is 0.117 UI late at tt (lane at
       tt in two runs, 2026-12-21), because one trim a rank is centred between the
       read after idle (-0.058 UI) and the switch: pending, with a trim chosen by
       the read's history as the fix to make. The model takes the edge -2 offsets
       after idle and after the other rank from its characterisation. The trim's hold also narrows the preamble pulse that
       the DQS line must carry (587 ps out of the gate at trim code 0 at slow,
       about 24 ps less a trim code); the delay bench's latency run at slow
       covers it and fails today (failure notes, DQS line swallows the preamble
       pulse).
   * - 12
     - Same-rank reads at tCCD + 1 make a continuous strobe; the next gate opens as
       the last closes.
     - blocking
     - Same-rank spacing at least tCCD + 2; gate-training bursts at least 18 tCK
       apart.
     - The reference routine and the logic never return a gap under tCCD + 2 (ctest
       ``model_reference``; logic bench mode cases, the 1D1R case at the minimum
       spacing). The gate's design deck runs two bursts 10 tCK apart at tt (36
       edges), and at the four crossed corners (``benches/crossed_decks.sh``). The
       model's 1D1R case on the characterisation measured at fast runs 10^6 bits
       at the minimum spacing with no error (``model`` bench); at tt it does not
       train (finding 20).
   * - 13
     - Fixed fine codes in the coarse sweep alias to one DQS phase; cpt from one
       neighbour slot fails half the time.
     - blocking
     - Fine stride of at most 28 codes over at least 280 codes; 0.75 tCK of low
       before an edge; cpt from the later or earlier slot by fine code.
     - Logic bench arrival sweeps in 64 steps with the tt, slow and fast tables and
       with the gate line slowed 1 to 4 times (cases ``arrival_sweep_fast_fine_x1``
       to ``x4``), cpt within 2 codes.
   * - 14
     - DQS training at the reset VREF code finds no passing code at slow or fast;
       in 1D1R the centre is below the DAC's floor.
     - serious
     - VREF starts from a per-mode code, DQS training runs again after VREF, and
       the DAC spans 0.64 to 0.88 x VDDQ.
     - vref_gen spans 0.64 to 0.88 x VDDQ (lane's vref run at every corner). The
       logic starts VREF from a per-mode code and trains DQS again after VREF; logic
       bench mode cases at slow and fast with the DRAM driver 10% strong and weak.
   * - 15
     - A 12 tCK missing-strobe time-out outlasts the next read's gate opening.
     - minor
     - The gate closes a latch still open at the next opening and raises
       ``missing``; traffic stops until frame_rst.
     - The gate makes the check at open_late (case B). Lane: ``missing_events`` is
       held to 0 in mission traffic by the row ``missing_strobe``. Logic bench case
       ``missing_strobe``: a strobe dropped in mission traffic raises the flag and
       stops traffic, and 100 reads after frame_rst are clean.
   * - 16
     - At idle the DQS common mode is VDDQ, where a mirror-loaded pair reads high.
     - serious
     - dqs_rx's rising trip point lies above zero differential from 0.75 x VDDQ
       to VDDQ, so the idle bus holds it low after a driven-low postamble.
     - dqs_rx design deck, run at tt, slow and fast on 2026-12-20: with its 1 ns
       supply ramp and no mismatch it powers up low (peak 0.45, 0.43 and 0.49 V
       against a 0.6 V threshold), and it stays low after the postamble. Lane:
       every burst must show exactly 18 strobe edges at the gate input after the
       idle bus, or the run fails. The lane starts the receiver low by ``.ic``,
       so its power-up state is shown by the design deck alone.
   * - 17
     - A 200 MHz logic clock cannot issue a gap of 10 tCK.
     - serious
     - rd_start carries a 2-bit rd_phase.
     - Lane: reads at 10 tCK alternate between rd_phase 0 and 2. Logic bench cases
       ``gap_9_tck``, ``gap_10_tck`` and ``gap_11_tck``. The flow's SDC times rd_start
       into the gate's shift register (one tCK of setup, hold at the launching
       edge) and rd_phase as a 2-tCK multicycle; after the clock tree with
       estimated parasitics rd_start has 0.739 ns of setup and 0.049 ns of hold at
       fast. The routed timing is pending with the flow bench, which does not
       finish routing yet.
   * - 18
     - A one-LSB carry moves edges already in the delay line by 30 to 42 ps.
     - serious
     - The DQS code changes on open_late, after the last sampling edge of the
       previous burst has left the line.
     - The DQS code changes on open_late. Lane: the DQS code changes at every rank
       switch (``errors``). The delay bench's burst run prints the shift of a pulse
       in flight at the 127 to 128 switch (-325, -170 and -103 ps at slow, tt and
       fast, hand runs of its deck on the present line); the model applies an assumed
       -40 ps switch transient and the logic bench counts sampling edges inside the
       line at a switch (``switch_hits``).
   * - 19
     - With NMOS-switched MOS loads, the first edge after a long idle was up to
       0.44 UI late at slow.
     - serious
     - Transmission-gate switched loads, which hold no stored level.
     - Lane: ``idle_bit0_phase_ui`` (first burst after idle). The delay bench's burst
       run gives the first edge after 1 us of idle against the 8th edge: +5.7, -0.8
       and +0.2 ps at slow, tt and fast (hand runs of its deck).
   * - A
     - Codes issued with the next read reach the buses before the current read's
       gate has loaded its own; changing the coarse bus can move or repeat an open
       pulse in flight.
     - blocking
     - The gate takes coarse and rd_phase as each read enters its shift register,
       so a later bus change cannot touch a pulse in flight. The fine, DQS and
       first-edge codes of a read are held from its rd_start until after its
       open_late.
     - The gate takes coarse and rd_phase as each read enters its shift register (the
       gate's design deck at tt changes coarse between reads in flight). The logic
       queues each read's codes and holds the fine, DQS and first-edge codes until
       after that read's open_late; logic bench cases with ranks at their own DQS
       codes in every-rank traffic. A lane driven by the logic's recorded waveforms
       is pending.
   * - B
     - The missing-strobe check at the shift register's output closes a far
       rank's latch before its 18th edge whenever the gate delay exceeds 0.28 tCK.
     - blocking
     - The check is made at open_late; a latch still set there is closed, raises
       ``missing`` and stays closed until frame_rst.
     - Built into the gate; its design deck cuts a burst and checks the flag.
       Lane: the row ``missing_strobe`` holds ``missing_events`` to 0 with the
       far-to-near switch at the computed gap. The logic case is pending.
   * - C
     - Ranks with equal delays get G = tCCD + 1, under the same-rank minimum.
     - serious
     - The gap is never less than tCCD + 2.
     - ctest ``model_reference`` (equal ranks give 10 tCK); logic bench case
       ``equal_rank_delays``.
   * - D
     - One first-edge trim trained on alternating reads also serves reads after
       an idle bus, where edge -2 crosses about 0.2 UI earlier; it was trained
       before the gap was set.
     - serious
     - The trim is computed after the gap is set, centred between the bit-0
       windows after an idle bus and after the other rank.
     - ctest ``model_reference``; lane rows ``bit0_phase_idle`` and
       ``bit0_phase_rank0``; the logic trains the trim after the gap from the bit-0
       windows after an idle bus and after the other rank. Logic bench cases
       ``bit0_CORNER_same_rank_R`` and ``bit0_CORNER_after_idle_R`` read each rank
       of 2D1R1R 160 times at 10 tCK and 160 times after 1 us of idle bus, with bit
       0 sent at both values (at least 75 times each), with no error at any
       corner's characterisation file (run of ``benches/rtl.sh``, model).
   * - E
     - frame_rst does not flush the read FIFO, so recovery from a missing strobe
       pairs a leftover word with the next burst.
     - serious
     - frame_rst must also flush the FIFO and its pairing state.
     - The logic's frame_rst flushes the read FIFO and its pairing state; logic bench
       case ``missing_strobe`` reads 100 bursts correctly after frame_rst.
   * - F
     - After power-up a pulse in coarse stage 0 leaves after the logic's 16 tCK
       frame_rst, and its open_late opens the latch with no read.
     - serious
     - frame_rst held 32 tCK.
     - Rows ``gate_flush_open_late`` and ``gate_flush_latch`` at every corner.
   * - G
     - At first-edge code 15 and slow, the trimmed first pulse leaves the gate as a
       runt.
     - serious
     - Open; smaller trim loads cut fast's range.
     - Rows ``strobe_edges_code0`` and ``strobe_edges_code15`` (gate_trim bench) at
       -40 and 125 C; pending at slow.
   * - 20
     - Lane at slow: the strobe latency at DQS code 0 is 3.01 UI, above the 2.5 UI of
       the bit+2 rule, so every bit is sampled 0.5 UI late.
     - blocking
     - dqs_delay with fewer, more heavily loaded stages so that L at code 0 lies 0.1
       UI before the bit+2 eye at slow and L at full code 0.1 UI past it at fast.
     - Rows ``dqs_code0_margin`` and ``dqs_full_margin`` of the lane at every corner,
       and the design deck ``benches/design/dqs_delay.sp`` (code 0 takes 1092, 1526
       and 799 ps at tt, slow and fast; range 2.05 and 1.62 ns at tt and fast, and
       2.48 ns at slow from the delay bench, where the line also loses the
       preamble pulse at full code, so the deck stops). Not met: the
       redesigns tried so far (failure notes, strobe path), a half-rate line among
       them (0.80 ns at slow code 0, 1.06 ns of range at fast in its own design
       deck), did not meet the range at fast and the code-0 latency at slow
       together, so the row stands in ``signoff/pending``. On the characterisation measured at tt the logic's DQS
       training finds no left edge of the bit+2 eye either (logic bench, listed
       misses ``measured_*_tt``), so the model rows and the lane's use of the
       logic's codes wait for the same redesign.
   * - 21
     - CTLE: the DQ-side pair goes into triode at every 1 and its tail at every 0; DC
       gain 0.43 at the high level, boost 3.7 dB at slow at the low level.
     - serious
     - A PMOS bleed carries 70% of the pair current, so the output common mode rises
       to about 1.05 V with the pair and tails 50 mV above Vdsat over the pad's
       swing.
     - ctle bench at tt, slow and fast: rows ``ctle_headroom`` (at least 50 mV) and
       ``ctle_gain_spread`` (at most 0.2), and ``ctle_boost`` as the worst of the
       three levels.
   * - 22
     - The boost the lane sees is 1.9 dB below the design deck's, because the deck's
       load is lighter.
     - serious
     - The ctle bench loads the CTLE as the lane does: wires, one slicer deciding and
       one in reset, clocked from strobe_buf.
     - ctle bench. Both front-end runs of the lane and model benches load the CTLE
       as the lane does (``benches/lane/ctle_load.inc``), and the pulse responses
       are fitted to those runs. The lane bench prints ``eye_model_error_pct``, the
       model's eye on the lane's own bits against the lane's (row
       ``model_agreement``): 3.1%, 5.1% and 3.6% at tt, slow and fast (lane runs
       of 2026-12-20, README).
   * - 23
     - strobe_buf: clkb passes one inverter and rises in about 120 ps against 46 ps
       for clk, so the fall slicer is measured on a faster edge than it gets.
     - serious
     - clk and clkb pass two stages each, sized against the real slicer and demux
       loads.
     - strobe_buf bench at every corner: rows ``clock_edge_mismatch`` (at most 15 ps)
       and ``clock_skew`` (at most 10 ps); the slicer bench is clocked from
       strobe_buf.
   * - 24
     - The lane costs about 9 CPU-s a UI; the gate's run sits at the 10 ps step limit
       at every time point.
     - serious
     - An explicit maximum step checked against the figures, a placement clock that
       rests between reads, a shorter lead-in.
     - Every run of the lane bench logs its CPU seconds and its time points and
       iterations (``cpu_*_s``, ``points_*``, ``iterations_*``). The gate and front-
       end runs take 15 and 20 ps; larger steps moved the delay lines (failure
       notes). The lane runs as two runs of four reads side by side, each from its
       own idle lead-in, which takes about 40% off the lane bench's wall time and adds
       about 30% of CPU (301 UI, 4261 CPU-s, 14.2 CPU-s a UI at tt, 2026-12-21). The
       lane is still far above 4 CPU-s a UI: pending.
   * - 25
     - At slow the far-to-near switch leaves the gate a window under 0.1 tCK, and the
       gap rises to tCCD + 3.
     - blocking
     - Shorter close and open latencies in the gate; the logic places each rank's
       gate in its window found with alternating reads at the trained gap, the
       window's late end taken from reads after an idle bus.
     - Rows ``gate_window`` and ``gate_switch_edges`` of the gate_switch bench (far
       then near rank at 10 tCK through the real dqs_rx) at every corner at -40 and
       125 C: 0.292/0.338, 0.165/0.234 and 0.376/0.422 tCK at tt, slow and fast
       (2026-12-23, schematic). Slow at -40 C is the slow_cold crossing, which gave
       0.137 tCK before the gate's close and open were shortened. Logic bench
       mode cases check every rank's gate margin at each corner, and case
       ``guard_raise_slow_close`` raises the guard for a slow close.
   * - 26
     - CI budget: an every-code delay bench and a slicer mismatch run that simulates
       the logic's search are each thousands of CPU-s.
     - serious
     - Delay bench in parallel slices; each slicer sample's trip points found at a
       few trim codes by bisection and the trim rule applied in C++.
     - Slicer bench: five trim codes a sample by bisection, the rule in
       ``taprill_measure trim`` (ctest ``measure_trim``), about 151 CPU-s a sample.
       The delay bench rests each code only for its own delay, in parallel slices,
       but still costs 5000 to 8000 CPU-s a corner and runs by hand (pending).
   * - 27
     - A higher CTLE output common mode costs boost, and the slicer's trim reach was
       measured at 0.72 V.
     - serious
     - The bleed lets the loads grow at the same drop (boost 8.5, 7.1 and 9.2 dB at
       tt, slow and fast); the slicer is checked at the new common mode.
     - ctle bench ``boost_db`` at all three levels; slicer bench ``trim_range`` at
       the slicer's input common mode at every corner.
   * - 28
     - One-rank mode: no idle rank terminates the bus, so the pad's low level falls
       to 0.40 x VDDQ at slow, below the CTLE's range.
     - serious
     - A second switched termination leg of about 60 ohm (odt_one) in dq_term and
       dqs_term, on in 1D1R.
     - dq_term design deck at slow: low level 0.559 x VDDQ with odt_one on (0.428
       without); dqs_rx design deck: DQS common mode 0.779 x VDDQ at slow, receiver
       working; ctle bench: the 1D1R low level at every corner. The lane and model
       benches run a one-DIMM front end (slot 1 empty, odt_one on) and fit its pulse
       response, on which the model's 1D1R case trains and runs clean at fast.
   * - 29
     - Slow corner still cannot train: the strobe latency at DQS code 0 is 3.05 UI at
       slow and 2.27 UI at tt, past the left edge of the bit+2 eye, so DQS training
       stops with dqs_eye on every mode case at tt and slow. An uncompensated line
       spreads 1.6 to 2.3 times from fast to slow.
     - blocking
     - A short line whose starving current is calibrated against clk800 at start-up
       (``line_sample`` flip-flops in strobe_buf, ``taprill_line_cal`` in the logic).
     - Pending: the calibrated line is not built. The present line at the crossed
       corners is in ``doc/crossed_corners.rst`` (``dqs_delay`` design deck,
       2026-12-23); rows ``dqs_code0_margin``, ``training_time`` and ``prbs`` at slow
       stay in ``signoff/pending``.
   * - 30
     - Bit 0 of rank 0 after the other rank's burst is 0.117 UI late at tt, while the
       read after an idle bus is 0.058 UI early. One first-edge trim a rank serves
       neither history.
     - serious
     - A first-edge code for each read history, chosen per read by the logic (see
       42 for the bins).
     - Pending: ``bit0_phase_rank0`` and ``bit0_phase_rank0_typical``.
   * - 31
     - The lane runs on the reference routine's codes at every corner, so the
       acceptance run with the logic's codes is met nowhere.
     - blocking
     - The lane takes the logic's codes from the model at its corner and has no
       other source.
     - Pending: ``codes_from_logic``. The lane prints the logic's codes beside the
       reference's.
   * - 32
     - The slicer bench takes the earlier of q and qb, which is always the output
       rising through the SR latch. A falling q crosses at 356 to 376 ps at slow and
       up to 448 ps at slow transistors and -40 C, against 300 ps.
     - serious
     - Resolution judged on q in both polarities, the falling side made faster.
     - Each slicer's setn and resetn drive a skewed inverter and a pull-down on q
       and qb, and the slicer bench judges the later of q and qb in both polarities:
       228.9, 299.7 and 182.1 ps at tt, slow and fast (``signoff sim
       signoff/taprill.toml slicer``, 2026-12-23, schematic). At slow transistors
       and -40 C it is 426.1 ps (373.3 ps on the earlier output), still missed
       after three attempts (failure notes, ``doc/crossed_corners.rst``); pending.
   * - 33
     - Slicer trim reach at slow transistors, 1.14 V and -40 C is 33.0 mV against
       40 mV, because each leg's offset follows the pair's overdrive.
     - serious
     - Leg weights about 1.45 times, or legs biased apart from the overdrive.
     - The trim legs take their gates from vdd, so their current no longer follows
       the input's overdrive: 58.9 mV at slow transistors and -40 C, 85.0 to 95.0
       mV at the locked corners (row ``trim_range``, crossed-corner table).
   * - 34
     - CTLE at slow transistors and -40 C at the pad's low level: the cal_en series
       switch loses 2.38 dB at 0.8 GHz, so boost is 5.80 dB (5.35 dB in one-rank
       mode) and the gain spread 0.199.
     - serious
     - The switch sized at slow and -40 C, or moved out of the mission path.
     - The pass pmos sits in its own well, tied to the pad in mission mode. Row
       ``ctle_boost_slow_cold`` holds the boost at slow transistors and -40 C (7.44
       dB, one-rank 7.32 dB, ``signoff sim signoff/taprill.toml ctle``, 2026-12-23).
       The gain spread there is 0.199.
   * - 35
     - CTLE at fast transistors, 125 C and 1.14 V with the pad at VDDQ: the DQ-side
       pair is 22 to 30 mV below Vdsat, and the bleed devices are out of saturation
       at every corner.
     - serious
     - Common-mode feedback on the bleed, bleed devices with a Vdsat under 0.1 V.
     - Pending: the ctle bench's headroom at fast transistors, 125 C and 1.14 V is
       -22.3 mV (``doc/crossed_corners.rst``), and the bleed is still a fixed
       mirror. A level shift in front of the pair met the row but made a shelf near
       8 MHz and was not taken (failure notes).
   * - 36
     - The drawn slicer pair is 88 x 72 um with 513 fF of wiring, and 20 mV resolves
       in 358.8 ps at slow on the extracted netlist.
     - blocking for the extracted rows
     - A compact cell with the latch and SR latch abutted and the trim legs beside
       the pair.
     - Pending: ``slicer_pair:spec:slicer_resolution_drawn`` and ``slicer_layout``.
   * - 37
     - CI cost: the lane costs 14 CPU-s a UI, block runs about 1550 CPU-s a corner
       and run again in the model bench, and the every-code delay bench stays
       outside CI.
     - serious
     - A CPU budget for each bench, a shorter DQS line and the delay bench in CI.
     - Every bench logs its CPU seconds, time points and iterations. The
       clean-clone CI run of 838c901 took 42 minutes on 8 cores without the delay
       bench. Pending: ``lane_cpu`` and the delay rows.
   * - 38
     - Flow: detailed routing needed about 60 minutes on two threads, and setup
       slack was -1.34 ns at slow. The flow's own track and global-routing files
       are the first suspect.
     - serious
     - The stock platform's tracks and routing settings, logic timed before the
       flow, the flow within 20 minutes on two threads.
     - Pending: ``flow``, ``setup_slack``, ``hold_slack``, ``route_violations`` and
       ``flow_derate``.
   * - 39
     - Line calibration at slow: two flips fit any span from 1 to 3 UI, and adjacent
       flips carry the duty-cycle error, so a trim can pass with a falling range
       under 1.25 ns.
     - serious
     - Edge type read from the flip's direction, two samplers half a clk800 period
       apart, the smaller of the rising and falling spans judged.
     - Pending: the calibration is not built (see 29).
   * - 40
     - Line calibration link time: a full sweep takes 21.8 us a trim code, so
       calibration takes 330 to 630 us against the 400 us training row.
     - serious
     - Each flip found by bisection, the trim predicted from the span at the
       fastest code and confirmed at two codes.
     - Pending: the calibration is not built (see 29).
   * - 41
     - Fast transistors at 125 C and 1.26 V: the reference gives more current hot,
       so the calibrated line needs 0.33 of the top current, below the trim's
       planned end.
     - serious
     - Trim down to about 0.28 of the top current in steps of about 4%, and
       fast_hot_high in the line's crossed runs.
     - The present line at fast_hot_high is in ``doc/crossed_corners.rst``
       (``dqs_delay`` design deck, 2026-12-23). Pending: the calibrated line and its
       trim (see 29).
   * - 42
     - In 2D2R2R rank 0 sees 0.28 tCK of idle bus after rank 3, about 0.95 tCK after
       rank 1 and about 1.0 tCK after its own read, so two codes a rank leave one
       history about 0.1 UI off.
     - serious
     - A first-edge code a rank for each idle-time bin that the mode uses (under
       0.5, 0.5 to 1.5, over 1.5 tCK), the idle time computed by the logic.
     - Pending: ``bit0_phase_rank0``; the logic still trains one code a rank.

Current-mode DQS line (not built)
---------------------------------

A line of 24 current-mode stages (NMOS pair, rppd loads, 80 uA tails, PMOS-switched
MOS-capacitor loads on both outputs, a mirror converter into strobe_buf) was
proposed against finding 20 and read, before it was built, by a reviewer who had no
part in it. The reviewer worked the cases with a stand-in line of its own in
ngspice (schematic, run by hand on 2026-12-20 and 21, not a project run), loaded
as the DQS design deck loads the present line. The stand-in reached the slicer
clock at code 0 in 1241, 1145 and 1038 ps (slow, tt, fast) against 1663, 1191 and
872 ps for the present line. Because its delay hardly moves over the corners, the
code-0 margin needs the slicer clock within about 975 ps of the line's input at
every corner, fast included. The proposal was not built, and finding 20 stays open.
Its cases are kept so that a later line can be read against them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Code-0 margin about -0.33, -0.16 and +0.01 UI at slow, tt and fast (present
       margins shifted by the change in delay): 854 ps of stages at slow (7 ps a
       stage of it wire), 190 to 220 ps of converter and a slower strobe_buf behind it.
     - blocking
     - None within this stage at 80 uA; a line must reach the slicer clock in about
       975 ps at code 0 at every corner.
     - Pending: a product-form design deck; lane row dqs_code0_margin.
   * - C2
     - Range 1.22 ns at fast with the proposed 0.4u x 0.35u unit, under the
       specification's 1.25 ns.
     - blocking
     - Larger units, which cost amplitude and first-edge delay (C4, C6).
     - Pending: delay bench dqs_range.
   * - C3
     - First pair against a mid-supply reference: one output swings 100 to 155 mV,
       and the burst is lost at full code at tt and slow.
     - blocking
     - Both pair inputs from a phase splitter (an inverter and an always-on
       transmission gate, as in strobe_buf).
     - Pending: the design deck at full code.
   * - C4
     - Amplitude at full code: nodes reach 76 to 85% of their code-0 swing within
       half a tCK, and with constant-gm tails the burst is lost at slow transistors
       and -40 C (the bias drops the line's current by 43%).
     - blocking
     - A bias that holds tail current times load resistance, and at most about 7
       units a stage or more current; the whole line run at the crossed corners.
     - Pending: crossed-corner decks of the line.
   * - C5
     - Rise against fall at the slicer clock 59 to 107 ps over the corners (138 ps
       with fast transistors and slow passives), from the converter and its drive.
     - serious
     - A symmetric converter (two mirror amplifiers of opposite sense) with an
       output stage as strong as the present line's last node; at most about 31 ps.
     - Pending: the design deck's rise and fall.
   * - C6
     - First edge after idle 114, 70 and 45 ps late at full code (slow, tt, fast),
       10.5 ps at code 96 at slow, against 5.7 ps at most for the present line; the
       first-edge trim only adds delay.
     - serious
     - Settled nodes at full code (C4); ranks trained at high codes checked.
     - Pending: delay bench first-edge figure; bit-0 rows.
   * - C7
     - Static power 2.65 mW at tt (3.91 mW fast and hot) against the plan's 1.6 mW;
       the energy row still holds by estimate (about 8.2 pJ/bit).
     - serious
     - Accepted only in a reviewed plan.
     - Pending: lane energy row.
   * - C8
     - The plan's dqs_delay row (stages of two inverters, 1.5 ns at fast, 1.6 mW,
       L at most 1.7 UI), its power budget, gate_delay's construction and the
       model's -40 ps switch transient would change.
     - serious
     - A revised plan reviewed before it is built.
     - Pending.
   * - C9
     - Pair mismatch (about 10.9 mV sigma for 2u x 0.13u) could give up to about
       50 ps sigma between rise and fall over 24 stages (estimate).
     - serious
     - A fixed-seed mismatch run of the line.
     - Pending.
   * - C10
     - Bits 1 and 0 as fractional units: monotonic (every lower group has fewer
       switches than the next bit), steps at slow at most about 7.4 ps, but bit 1
       25% light.
     - minor
     - Bit 1 as two 0.75 units.
     - Stand-in checked at slow only.
   * - C11
     - 127 to 128 with a pulse in flight: off units' store nodes float near 0.3 V
       and pull charge from both outputs when switched on.
     - minor
     - The plan's rule (no sampling edge in the line at a code change) still holds;
       the transient must be measured again.
     - Pending: delay bench.

The reviewer also found gains that a later line can keep: range nearly flat over
the corners (1.25 ns at slow, 1.22 ns at fast), about four times less supply
sensitivity (0.42 to 0.55 ps/mV against 1.85 at tt), 468 MOS devices and 51
resistors against 714 MOS devices, and full code at slow in 2.3 ns against about
5.4 ns, which shortens the delay bench's windows.
