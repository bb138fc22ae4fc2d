Registers
=========

The logic is controlled through a word-addressed register bus on the controller
clock. A write takes effect at the clock edge that samples ``reg_req_i`` with
``reg_we_i`` high, and read data appears on ``reg_rdata_o`` in the cycle after
``reg_req_i``. Every code that training finds is written back into these
registers, so the host can read it, and the codes of each rank can also be
written by the host to run mission traffic without training, after one
``CONTROL.frame_reset`` that clears what power-up left in the gate. Training writes
win over a host write to the same word in the same cycle. Bits not listed read
as zero and ignore writes. Addresses 0x40 and above read as zero.

A typical session writes ``CONFIG`` with the mode, writes 1 to
``CONTROL.train`` and waits for ``train_done_o`` or ``train_fail_o``. After a
failure, ``FLAGS`` names the cause and ``STATUS`` the step and rank where the
first flag was raised. Mission traffic then starts with ``CONTROL.mission``
and its counts are read from ``ERRORS``, ``BITS`` and ``READS_DONE``. A flag
raised in mission traffic (a missing strobe or a bad word pair) shows in
``FLAGS`` and in ``STATUS`` bit 8, and leaves ``train_fail_o`` as training set
it. Traffic then waits for ``CONTROL.frame_reset``.

The training sequence starts with offset calibration, whose reads of rank 0
must be DRAM reads like the others: the read commands go to the DRAM, so that
bursts with their driven-low postamble reach the strobe bus before gate
training. dqs_rx holds its state at zero differential, so until a burst has
come the idle strobe reads as power-up left it (low in the dqs_rx design deck,
for its one 1 ns supply ramp and without mismatch). Gate training's coarse sweep
samples the idle strobe and raises ``FLAGS`` bit 2 on a high sample at coarse
slot 0 and fine code 0.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 68

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - ``ID``
     - RO
     - 0x54415052
   * - 0x01
     - ``CONTROL``
     - WO
     - Commands, each bit acting once when written as 1
   * - 0x02
     - ``CONFIG``
     - RW
     - Mode, tCCD, guard and guard raises
   * - 0x03
     - ``STATUS``
     - RO
     - Step, busy, done and fail, mission state, where the first flag came from
   * - 0x04
     - ``FLAGS``
     - RO
     - One bit a cause, held until ``CONTROL.flags_clear`` or a new training
   * - 0x05
     - ``STEP_TIMEOUT``
     - RW
     - Time-out of every training step in controller cycles (reset 40000, 200 us)
   * - 0x06
     - ``READ_TIMEOUT``
     - RW
     - Cycles a read may take from its code step to its burst, bits 13:0 (reset 64)
   * - 0x07
     - ``VREF_START_A``
     - RW
     - Start VREF code of modes 0 to 3
   * - 0x08
     - ``VREF_START_B``
     - RW
     - Start VREF code of modes 4 and 5
   * - 0x09
     - ``VREF``
     - RW
     - VREF code on ``vref_code_o``, bits 5:0 (reset 39)
   * - 0x0a
     - ``TRIM``
     - RW
     - Slicer trims on ``trim_rise_o`` and ``trim_fall_o``
   * - 0x0b
     - ``GAP``
     - RW
     - Rank gap, guard raised by verify, read-latency base
   * - 0x0c
     - ``CPT``
     - RW
     - Gate fine codes per tCK and the spread of the first and last rank
   * - 0x0d
     - ``HOLD``
     - RW
     - Code hold margin in tCK, bits 3:0 (reset 3)
   * - 0x10 to 0x13
     - ``RANK_GATE``
     - RW
     - Gate codes of ranks 0 to 3
   * - 0x14 to 0x17
     - ``RANK_STROBE``
     - RW
     - DQS and first-edge codes of ranks 0 to 3
   * - 0x18 to 0x1b
     - ``RANK_WINDOW``
     - RO
     - Gate position and window of ranks 0 to 3
   * - 0x1c to 0x1f
     - ``RANK_EYE``
     - RO
     - DQS eye edges and VREF limits of ranks 0 to 3
   * - 0x20
     - ``MISSION``
     - RW
     - Ranks and gap of mission traffic
   * - 0x21
     - ``MISSION_READS``
     - RW
     - Reads in a mission run, 0 for a run until ``CONTROL.stop`` (reset 1000)
   * - 0x22
     - ``ERRORS``
     - RO
     - Bit errors of the last mission run
   * - 0x23
     - ``BITS``
     - RO
     - Bits compared in the last mission run
   * - 0x24
     - ``READS_DONE``
     - RO
     - Reads whose result came back in the last mission run
   * - 0x28 to 0x2b
     - ``RANK_EDGE``
     - RO
     - Preamble edge of ranks 0 to 3 as found by gate training
   * - 0x2c to 0x2f
     - ``RANK_FIRST``
     - RO
     - Bit-0 pass counts of the first-edge training of ranks 0 to 3

Fields
------

Positions in fine codes count from coarse slot 0, so a position ``P`` lies in
coarse slot ``P / cpt`` at fine code ``P mod cpt``. A lost burst counts as 16
errors and 16 bits in ``ERRORS`` and ``BITS``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - Register
     - Bits
     - Reset
     - Field
   * - ``CONTROL``
     - 0
     - 0
     - ``train``: start the training sequence (clears ``FLAGS``)
   * - ``CONTROL``
     - 1
     - 0
     - ``mission``: start mission traffic with the codes in the rank registers
   * - ``CONTROL``
     - 2
     - 0
     - ``stop``: stop mission traffic after the reads in flight
   * - ``CONTROL``
     - 3
     - 0
     - ``frame_reset``: apply frame_rst for 32 tCK once the strobe is idle; it
       flushes the gate's placement register after power-up and releases mission
       traffic stopped by a missing strobe or a bad word pair
   * - ``CONTROL``
     - 4
     - 0
     - ``flags_clear``: clear ``FLAGS``
   * - ``CONFIG``
     - 2:0
     - 2
     - Mode: 0 1D1R, 1 1D2R, 2 2D1R1R, 3 2D1R2R, 4 2D2R1R, 5 2D2R2R (1, 2, 2, 3,
       3 and 4 ranks). Mode 0 also turns on ``odt_one_o``
   * - ``CONFIG``
     - 7:4
     - 8
     - tCCD, the CAS-to-CAS baseline in tCK. Reads of one rank are tCCD + 2 apart
   * - ``CONFIG``
     - 11:8
     - 1
     - Guard in tCK, added to the rank gap
   * - ``CONFIG``
     - 13:12
     - 3
     - Guard raises that verify may make before it flags
   * - ``STATUS``
     - 3:0
     - 0
     - Step: 0 idle, 1 offset calibration, 2 gate, 3 DQS, 4 VREF, 5 DQS again,
       6 first-edge trim, 7 rank gap, window and verify, 8 done, 9 failed,
       10 mission
   * - ``STATUS``
     - 4, 5, 6
     - 0
     - Training busy, ``train_done_o``, ``train_fail_o``
   * - ``STATUS``
     - 7, 8
     - 0
     - Mission traffic running, mission traffic stopped by a flag
   * - ``STATUS``
     - 11:10
     - 0
     - Rank of the step that raised the first flag
   * - ``STATUS``
     - 15:12
     - 0
     - Step that raised the first flag
   * - ``STATUS``
     - 18:16
     - 2
     - Ranks of the configured mode
   * - ``FLAGS``
     - 0, 1
     - 0
     - Rise, fall slicer offset beyond the trim range (trim left at full magnitude)
   * - ``FLAGS``
     - 2
     - 0
     - Gate training found no preamble edge
   * - ``FLAGS``
     - 3
     - 0
     - The edge found was not preceded by 0.75 tCK of low
   * - ``FLAGS``
     - 4
     - 0
     - cpt not found, or outside 32 to 300 codes
   * - ``FLAGS``
     - 5
     - 0
     - DQS eye not found with a failing code on both sides
   * - ``FLAGS``
     - 6
     - 0
     - VREF start code fails for a rank, or the ranks' ranges do not overlap
   * - ``FLAGS``
     - 7
     - 0
     - Bit 0 passes at no first-edge code
   * - ``FLAGS``
     - 8
     - 0
     - A middle rank lies outside the span of the first and last rank
   * - ``FLAGS``
     - 9
     - 0
     - A gate window under 0.1 tCK at the gap after the last guard raise
   * - ``FLAGS``
     - 10
     - 0
     - Verify still fails after the allowed guard raises
   * - ``FLAGS``
     - 11
     - 0
     - A training step ran past ``STEP_TIMEOUT``
   * - ``FLAGS``
     - 12
     - 0
     - A burst did not come within ``READ_TIMEOUT``, or came with no read
       outside offset calibration and the ``frame_rst`` that follows it
   * - ``FLAGS``
     - 13
     - 0
     - Missing strobe (``missing_i``)
   * - ``FLAGS``
     - 14
     - 0
     - A word pair whose first-of-burst flags disagree
   * - ``FLAGS``
     - 15
     - 0
     - A gate position outside the coarse and fine range
   * - ``FLAGS``
     - 16
     - 0
     - Mode 6 or 7 in ``CONFIG``
   * - ``VREF_START_A``
     - 5:0, 13:8, 21:16, 29:24
     - 18, 39, 39, 39
     - Start code of modes 0, 1, 2 and 3
   * - ``VREF_START_B``
     - 5:0, 13:8
     - 39, 39
     - Start code of modes 4 and 5
   * - ``TRIM``
     - 5:0
     - 0
     - Rise slicer trim, bit 5 sign (1 moves the threshold up), bits 4:0 magnitude
   * - ``TRIM``
     - 13:8
     - 0
     - Fall slicer trim, same coding
   * - ``GAP``
     - 4:0
     - 10
     - Command spacing in tCK between reads of different ranks
   * - ``GAP``
     - 11:8
     - 0
     - Guard raised in tCK, one for every verify that failed or gate window
       under 0.1 tCK
   * - ``GAP``
     - 19:16
     - 0
     - Read-latency base, the smallest coarse slot of all ranks
   * - ``CPT``
     - 9:0
     - 0
     - Gate fine codes per tCK. While it is 0, a code is held as if one tCK took
       64 fine codes
   * - ``CPT``
     - 28:16
     - 0
     - Spread of the first and last rank's edges, in fine codes
   * - ``RANK_GATE``
     - 3:0
     - 0
     - Coarse slot (``coarse_o``)
   * - ``RANK_GATE``
     - 16:8
     - 0
     - Gate fine code (``gate_code_o``)
   * - ``RANK_GATE``
     - 23:20
     - 0
     - Coarse offset from the read-latency base
   * - ``RANK_STROBE``
     - 7:0
     - 0
     - DQS code (``dqs_code_o``)
   * - ``RANK_STROBE``
     - 11:8
     - 0
     - First-edge code (``first_code_o``)
   * - ``RANK_WINDOW``
     - 12:0
     - 0
     - Gate position in fine codes, as placed
   * - ``RANK_WINDOW``
     - 28:16
     - 0
     - Width of the passing window at the gap, in fine codes. The window
       ends 7/32 tCK before the rank's edge -2 after an idle bus, to leave
       the gate latch its open latency
   * - ``RANK_EYE``
     - 7:0, 15:8
     - 0
     - First and last passing DQS code of the bit+2 eye
   * - ``RANK_EYE``
     - 21:16, 29:24
     - 0
     - Lowest and highest passing VREF code
   * - ``MISSION``
     - 1:0, 3:2
     - 0, 1
     - The two ranks that alternate
   * - ``MISSION``
     - 4
     - 0
     - Take every rank in turn instead
   * - ``MISSION``
     - 12:8
     - 0
     - Gap between reads of different ranks in tCK, 0 for ``GAP``
   * - ``RANK_EDGE``
     - 12:0
     - 0
     - Preamble edge position in fine codes
   * - ``RANK_EDGE``
     - 25:16
     - 0
     - cpt measured on this rank
   * - ``RANK_FIRST``
     - 4:0, 12:8
     - 0
     - After an idle bus: first-edge codes where bit 0 passes at the right eye
       edge, and at the left eye edge
   * - ``RANK_FIRST``
     - 20:16, 28:24
     - 0
     - The same after the partner rank at the gap

The first-edge code is placed at ``(30 + R_idle + R_after - L_idle - L_after
+ 2) / 4``, where R and L are the four pass counts. At the right eye edge bit 0
passes from code 0 up to the code that centres it, and at the left edge from
that code up to 15, so each pair of counts gives that condition's centre even
when the eye is wider than the trim range. For example, counts of 10 and 7 after
an idle bus and 6 and 11 after the partner give centres of 9 and 5 and a code of
7.

Read timing
-----------

A read is placed on a whole tCK: ``rd_start_o`` is high for one controller
cycle and ``rd_phase_o`` names the clk800 cycle of the read inside it.
``coarse_o`` and ``rd_rank_o`` are valid in that cycle. The fine, DQS and
first-edge codes of a read are on their buses from its ``rd_start_o`` until
``n0 + coarse + ceil(gate_code / cpt) + HOLD`` tCK after the read, rounded up to
the next controller cycle, and then step to the next queued read's codes. The
gate's open_late comes ``1 + n0 + coarse`` tCK after the read plus td and
gate_fine(gate_code), so with n0 = 2, ``HOLD`` = 3 and td + gate_fine(0) of
0.32 tCK the codes step at least 1.68 tCK after open_late. The command logic never starts a read
whose gate code would be loaded before the previous read's codes have stepped,
and gate-only reads also leave three cycles for gate_sample to be synchronised.
