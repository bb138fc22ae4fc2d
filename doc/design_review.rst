Design review
=============

The plan was read by reviewers who had no part in it, each given only the
requirements, the plan and the locked limits. They worked cases through it by
reading and arithmetic, and one of them checked device questions with small
stand-in circuits of its own in ngspice. Findings 1 to 19 came from those
readings and were fixed in the plan before any block was designed. A second
reading of the plan added cases A to E. The table keeps each failing case, its
severity, the fix, and the test or run that covers it now. Where the covering
test belongs to a part that is not built yet, the row says so and the part stands
in ``signoff/pending``.

"Lane" below is the ``lane`` bench of ``signoff/taprill.toml``: block
characterisation at the corner, the reference codes, then the transistor lane
with 8 alternating bursts, at tt, slow and fast. Its figure names are given as
printed.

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
       ``rank*_latency_code0_ui``; all 16 bits of every burst are compared
       (``bits``, ``errors``). The delay bench (latency at full code at every
       corner) and the logic's wrong-pairing case are pending.
   * - 2
     - Gate training: coarse steps equal the DQS period, so every coarse slot can
       sample DQS in its low half and the burst is never found.
     - blocking
     - The coarse sweep is repeated at fine codes spread over the range.
     - Pending with the logic (gate training) and its bench.
   * - 3
     - At fast, a 1.25 ns gate fine range cannot find one edge from two adjacent
       coarse slots, so cpt and the gap are wrong.
     - blocking at fast
     - gate_delay has 9 bits and at least 2 tCK of range at fast.
     - gate_delay is 9 bits; its table at every 16th code comes from the lane's
       gate run at each corner (``characterisation.txt``). The delay bench and the
       logic's cpt case are pending.
   * - 4
     - The fall slicer decides bit 15 on the last gated edge, so no later edge
       captures it and the lane compares at most 120 of 128 bits.
     - blocking
     - The gate passes 18 edges, data edges 14 and 15 only flush, and the demux
       sequencer counts 9 edges and loads word 2 after the 8th sample.
     - Lane: ``bits`` counts all 128 bits of 8 bursts; ``lost_words`` and
       ``flag_errors`` are held to 0 by the rows ``lost_words`` and
       ``first_flag``. The logic's isolated-read case is pending.
   * - 5
     - Calibration, gate sweeps or a reset mid-burst leave the word clock and the
       edge counter out of step, and every later word mixes two bursts.
     - serious
     - frame_rst clears the gate's counter and latch and the demux framing; the
       demux sequencer stops by itself after 9 edges; words carry a
       first-of-burst flag; the checker is aligned.
     - The gate and demux4 clear on frame_rst and the lane applies it before the
       first read. The FIFO pairing, the flush and the logic bench cases are
       pending.
   * - 6
     - A fixed VREF does not track the DRAM driver against the terminations, so
       the eye centre moves 13 to 33 mV off VREF at slow and fast.
     - serious
     - vref_gen is a 64-step rppd DAC and the common code maximises the worst
       rank's margin.
     - Lane: ``far_eye_centre_offset_mv`` at every corner, with the VREF code of
       the reference routine. The model case with a 30 mV threshold error is
       pending.
   * - 7
     - Four-rank training costs 477 us against 400 us with result-driven loops.
     - serious
     - Training bursts are issued back to back and consumed by tag.
     - Pending with the logic and the model (``training_time``).
   * - 8
     - Every-code delay sweeps in several benches put CI near its limit.
     - serious
     - Every-code sweeps only in the delay bench; the lane uses every 16th code.
     - The lane's gate and strobe runs use every 16th code; the lane prints the
       CPU seconds of each of its runs (``cpu_*_s``). The delay bench is pending.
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
     - Lane at the computed gap at every corner (``gap_over_base_tck``,
       ``errors``, ``code_rank*_gate_margin_ps``); ctest ``model_reference``
       (window placement and guard raise). The model's ``trained_gap`` row is
       pending.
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
       ``rank*_data_phase_ui`` at every corner; the rows ``bit0_phase_rank0``
       and ``bit0_phase_rank1`` hold bit 0 within 0.1 UI of its eye centre. The
       model cases are pending.
   * - 12
     - Same-rank reads at tCCD + 1 make a continuous strobe; the next gate opens as
       the last closes.
     - blocking
     - Same-rank spacing at least tCCD + 2; gate-training bursts at least 18 tCK
       apart.
     - The reference routine never returns a gap under tCCD + 2 (ctest
       ``model_reference``). The gate's design deck runs two bursts 10 tCK apart;
       the gate bench at slow and fast and the model case are pending.
   * - 13
     - Fixed fine codes in the coarse sweep alias to one DQS phase; cpt from one
       neighbour slot fails half the time.
     - blocking
     - Fine stride of at most 28 codes over at least 280 codes; 0.75 tCK of low
       before an edge; cpt from the later or earlier slot by fine code.
     - Pending with the logic (gate training) and its bench.
   * - 14
     - DQS training at the reset VREF code finds no passing code at slow or fast;
       in 1D1R the centre is below the DAC's floor.
     - serious
     - VREF starts from a per-mode code, DQS training runs again after VREF, and
       the DAC spans 0.64 to 0.88 x VDDQ.
     - vref_gen spans 0.64 to 0.88 x VDDQ (lane's vref run at every corner). The
       training order and model cases are pending with the logic.
   * - 15
     - A 12 tCK missing-strobe time-out outlasts the next read's gate opening.
     - minor
     - The gate closes a latch still open at the next opening and raises
       ``missing``; traffic stops until frame_rst.
     - The gate makes the check at open_late (case B). Lane:
       ``missing_events`` is held to 0 in mission traffic by the row
       ``missing_strobe``. The logic case with a dropped strobe is pending.
   * - 16
     - At idle the DQS common mode is VDDQ, where a mirror-loaded pair reads high.
     - serious
     - dqs_rx reads low at zero differential from 0.75 x VDDQ to VDDQ.
     - dqs_rx design deck, run at tt, slow and fast on 2026-12-20: it powers up
       low (peak 0.45, 0.43 and 0.49 V against a 0.6 V threshold) and stays low
       after the postamble. Lane: every burst must show exactly 18 strobe edges
       at the gate input after the idle bus, or the run fails. The lane starts
       the receiver low by ``.ic``, so its power-up state is shown by the design
       deck alone.
   * - 17
     - A 200 MHz logic clock cannot issue a gap of 10 tCK.
     - serious
     - rd_start carries a 2-bit rd_phase.
     - Lane: reads at 10 tCK alternate between rd_phase 0 and 2. The logic bench
       at 9, 10 and 11 tCK and the flow timing of rd_start are pending.
   * - 18
     - A one-LSB carry moves edges already in the delay line by 30 to 42 ps.
     - serious
     - The DQS code changes on open_late, after the last sampling edge of the
       previous burst has left the line.
     - Lane: the DQS code changes at every rank switch (``errors``). The delay
       bench's 127 to 128 switch is pending.
   * - 19
     - With NMOS-switched MOS loads, the first edge after a long idle was up to
       0.44 UI late at slow.
     - serious
     - Transmission-gate switched loads, which hold no stored level.
     - Lane: ``idle_bit0_phase_ui`` (first burst after idle). The delay bench's
       first-edge figure after 1 us is pending.
   * - A
     - Codes issued with the next read reach the buses before the current read's
       gate has loaded its own; changing the coarse bus can move or repeat an open
       pulse in flight.
     - blocking
     - The gate takes coarse and rd_phase as each read enters its shift register,
       so a later bus change cannot touch a pulse in flight. The fine, DQS and
       first-edge codes of a read are held from its rd_start until after its
       open_late.
     - The gate's design deck changes coarse between two reads in flight. The
       lane drives the fine-code buses as a queue that steps one tCK after each
       open_late. The logic's queue, and a lane driven by the logic's recorded
       waveforms, are pending.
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
     - ctest ``model_reference`` (equal ranks give 10 tCK). The model case with
       equal rank delays is pending.
   * - D
     - One first-edge trim trained on alternating reads also serves reads after
       an idle bus, where edge -2 crosses about 0.2 UI earlier; it was trained
       before the gap was set.
     - serious
     - The trim is computed after the gap is set, centred between the bit-0
       windows after an idle bus and after the other rank.
     - ctest ``model_reference``; lane: ``idle_bit0_phase_ui`` against
       ``rank0_bit0_phase_ui`` (rows ``bit0_phase_idle`` and
       ``bit0_phase_rank0``, within 0.1 UI), and ``code_rank*_bit0_idle_ps``
       and ``code_rank*_bit0_alt_ps``. Same-rank reads and bit 0 at both values in the
       model are pending.
   * - E
     - frame_rst does not flush the read FIFO, so recovery from a missing strobe
       pairs a leftover word with the next burst.
     - serious
     - frame_rst must also flush the FIFO and its pairing state.
     - Pending with the logic (taprill_rdfifo) and its missing-strobe case, which
       must then read the first bursts after frame_rst correctly.
