Crossed corners
===============

The locked corners pair slow transistors with slow passives at 125 C and fast
transistors with fast passives at -40 C. Each block's shortest bench was also run
once at the crossings that the specification's ranges allow, outside CI, with
``make crossed`` (``signoff sim benches/crossed.toml ctle slicer strobe_buf``,
2026-12-20, schematic). Supplies follow the process (1.14 V or 1.26 V) except at
fast_hot, which takes the low supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - slow_fast_passives
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.26 V
     - -40 C
     - wcs

Results
-------

Figures are schematic, from that run. A figure outside its row is marked "missed".

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - slow_cold
     - fast_hot
     - slow_fast_passives
     - fast_slow_passives
   * - CTLE boost, dB (ctle_boost, at least 6)
     - 5.80, missed
     - 7.46
     - 7.23
     - 9.47
   * - CTLE gain spread (ctle_gain_spread, at most 0.2)
     - 0.199
     - 0.049
     - 0.073
     - 0.211, missed
   * - CTLE headroom, mV (ctle_headroom, at least 50)
     - 63.6
     - -22.3, missed
     - 80.4
     - 54.4
   * - Slicer trim reach, mV (trim_range, at least 40)
     - no figure
     - 99.4
     - 53.6
     - 65.8
   * - Slicer resolution of 20 mV, ps (slicer_resolution, at most 300)
     - not resolved, missed
     - 149.6
     - 242.6
     - 159.5
   * - Slicer offset after the trim rule, mV (no mismatch)
     - no figure
     - 1.90
     - 1.62
     - 1.53
   * - Clock edge mismatch, ps (clock_edge_mismatch, at most 15)
     - 10.5
     - 9.8
     - 11.8
     - 7.5
   * - Clock skew, ps (clock_skew, at most 10)
     - 2.3
     - 5.5
     - 4.1
     - 1.4

What failed
-----------

At slow_cold the slicer did not resolve 20 mV at trim code 0 inside the bench's
window, so its search could not run and no trim figure was taken; the CTLE's boost
falls to 5.8 dB there. At fast_hot the CTLE's pair or a tail leaves saturation
(-22 mV of headroom); which device it is was not looked at yet. At fast_slow_passives the CTLE's gain spread reaches 0.211. None of
these is mended yet.

Design decks at the crossed corners
-----------------------------------

The design decks of dq_term, vref_gen, dqs_rx, the gate and demux4 carry their own
corner lines (the kit's corner sections, ``.temp``, the supply parameter and the DRAM
leg count), so signoff cannot run them as they are. They were run by hand at the
four crossings with ``benches/crossed_decks.sh DECK CORNER`` (2026-12-20, ngspice,
schematic), one run at a time. The script writes a copy of
``benches/design/DECK.sp`` with those lines replaced into
``build/crossed_DECK_CORNER`` and runs ngspice there, and it refuses a deck in which
any corner line was left unchanged. The DRAM pull-down takes the leg count nearest
34 ohm at VDDQ/2 at each crossing: 8 legs at slow_cold (32.3 ohm) and 7 at fast_hot,
slow_fast_passives and fast_slow_passives (32.9, 33.9 and 35.6 ohm). The gate was
run with ``gate_switch.sp``, the far rank then the near rank at the tightest switch.
dqs_term is dq_term under another name (the two netlists differ in nothing else),
so the dq_term figures hold for it.

Every figure below is from the schematic. A figure outside its limit is marked
"missed". Limits are the plan's for each block. Where the plan gives only a budget
at typical, the row says so and the figure is not judged.

.. list-table::
   :header-rows: 1

   * - Block, figure (deck's name)
     - Limit
     - slow_cold
     - fast_hot
     - slow_fast_passives
     - fast_slow_passives
   * - dq_term, main leg at 0.75 VDDQ, ohm (r_075_ohm)
     - 40 at tt, spread of the locked corners (-13.2 to +15.3%)
     - 44.0
     - 36.7
     - 39.9
     - 40.8
   * - dq_term, one-rank leg at 0.75 VDDQ, ohm (r_one_075_ohm)
     - about 60, same spread
     - 66.0
     - 55.0
     - 59.9
     - 61.2
   * - dq_term, largest departure of the main leg from 40 ohm over 0.5 to 1.0 VDDQ, % (r_dev_pct)
     - same spread
     - 11.2
     - 8.9
     - 1.7
     - 2.3
   * - dq_term, one-rank low level with odt_one on (off), x VDDQ (level_1d1r_ratio)
     - none of its own (0.559 at slow)
     - 0.556 (0.426)
     - 0.606 (0.478)
     - 0.592 (0.459)
     - 0.598 (0.471)
   * - vref_gen, code 0 and code 63, x VDDQ (vref_ratio_code0, vref_ratio_code63)
     - 0.64 and 0.88
     - 0.6403, 0.8800
     - 0.6402, 0.8800
     - 0.6402, 0.8800
     - 0.6403, 0.8800
   * - vref_gen, step, mV (lsb_mv), monotonic, largest INL, LSB
     - 64 steps, monotonic
     - 4.34, yes, 0.072
     - 4.34, yes, 0.053
     - 4.34, yes, 0.054
     - 4.79, yes, 0.072
   * - vref_gen, settling after a code change, ns (settle_max_ns)
     - at most 50
     - 37.5
     - 22.7
     - 28.6
     - 25.0
   * - vref_gen, string current, uA (i_string_ua)
     - 150 at tt (budget)
     - 86
     - 102
     - 102
     - 95
   * - dqs_rx, rising trip point at input common mode 0.75, 0.8, 0.9 and 1.0 VDDQ, mV (trip_rise_mv_*)
     - above 0, so that zero differential never turns it high
     - 9.5, 9.5, 9.5, 9.5
     - 25.2, 25.4, 28.0, 46.2
     - 14.9, 14.9, 15.2, 15.6
     - 27.1, 27.1, 27.1, 27.4
   * - dqs_rx, falling trip point at the same levels, mV (trip_fall_mv_*)
     - none of its own
     - 2.2, 1.7, 1.2, 0.4
     - -9.9, -10.4, -12.0, -20.6
     - 0.2, -0.1, -0.8, -1.5
     - -15.0, -15.2, -16.0, -16.5
   * - dqs_rx, output after the postamble and peak at power-up, V (idle_out, power_peak)
     - under VDD/2
     - 0.23, 0.38
     - 0.20, 0.48
     - 0.16, 0.43
     - 0.29, 0.49
   * - dqs_rx, duty-cycle error on the far-rank strobe, UI (duty_error_ui)
     - at most 0.05
     - 0.003
     - 0.017
     - 0.033
     - 0.013
   * - dqs_rx, one-rank common mode, x VDDQ (cm_1d1r_ratio), both polarities read
     - at least 0.75
     - 0.778, yes
     - 0.803, yes
     - 0.796, yes
     - 0.799, yes
   * - dqs_rx, supply current, uA (supply_ua)
     - 1200 at tt (budget)
     - 594
     - 1337
     - 1102
     - 876
   * - gate, window at the tightest switch, tCK (window_tck)
     - at least 0.15
     - 0.137, missed
     - 0.360
     - 0.216
     - 0.338
   * - gate, close and open latency, ps (t_close_ps, t_open_ps)
     - none of their own
     - 381, 168
     - 220, 116
     - 333, 177
     - 201, 91
   * - gate, 18 edges through the gate for each rank, no runt, no missing (edges_ok, missing_ok)
     - both 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - demux4, wrong bits of 40 a demux, rise and fall (word_errors_*)
     - 0, every word captured
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - demux4, wclk pulses a demux (wclk_pulses_*)
     - 7 (two words from each of three full bursts, one from the cut burst)
     - 7, 7
     - 7, 7
     - 7, 7
     - 7, 7
   * - demux4, word clock's rise after the shift register has settled, ps (word_capture_margin_ps)
     - above 0
     - 206
     - 146
     - 218
     - 114

What the design decks showed
----------------------------

At slow_cold the gate's window at the tightest switch is 0.137 tCK (171 ps), under
the 0.15 tCK that the plan asks at every corner. The gate closes 381 ps after A's
9th falling edge and opens 168 ps after open_late there, against 333 ps and 177 ps
at slow_fast_passives, so with slow transistors and the low supply the close path is
slower cold than hot. The receiver adds to it: its falling edge takes 271 ps against
247 ps for a rising edge, so A's last falling edge reaches the gate late and the 745
ps between A's last edge and B's edge -2 at the pads shrinks to 720 ps at the gate's
input. Counted from the pads the window would be 0.156 tCK. At the locked slow
corner (125 C) the window is 0.19 tCK (Failure notes, strobe path), so that corner
does not bound the gate. The gate was not mended here. We would propose the plan's
other remedy, two gate latches used in turn, so that B's opening no longer waits for
A's close. The close latency is 381 ps of the 549 ps that both latencies take at
slow_cold, so this removes the larger term. Whatever the fix, gate_switch should
then run at slow_cold as well as at the locked corners.

dq_term, vref_gen and dqs_rx met their limits at every crossing, and demux4 captured
every word at every crossing. Its capture margin is smallest at fast_slow_passives
(114 ps against 206 ps at slow_cold), because it is the difference of two delays
that both shrink there (strobe edge to word clock 293 ps, to the settled register
179 ps). dqs_rx's rising trip point stays above zero over the whole input common-mode
range, so an idle bus never turns it high, but at slow_cold its hysteresis all but
disappears: the rising trip point is 9.5 mV and the falling one falls from 2.2 mV
at 0.75 VDDQ to 0.4 mV at VDDQ, so the receiver relies on its offset there rather
than on hysteresis. Its supply current at fast_hot (1.34 mA) is above the 1.2 mA
that the plan budgets at typical. The termination legs stay inside the spread of
the locked corners, and the one-rank low level at slow_cold (0.556 x VDDQ) is close to the 0.559 of the locked slow corner.
vref_gen's runs print the kit's warning that an rppd terminal is above its vmax,
3722, 756 and 240 times at slow_cold, fast_hot and slow_fast_passives and never at
fast_slow_passives. The same deck was not run at tt here to see whether it warns
there too.

The gate_flush bench (the gate and its fine line from a power-up pulse in the first
coarse stage, gate code 511, the logic's frame reset of 32 tCK) was run at slow_cold
and fast_hot (``signoff sim benches/crossed.toml gate_flush``, 2026-12-22, 363 and
350 CPU-s). At both no open_late came after the reset and the latch stayed closed;
the pulse's open_late came 13.1 and 15.4 ns before the end of frame_rst, against
13.2 ns at the locked slow corner. It was not run at the two crossings of the
passives. The fine line's only passive is its rppd bias resistor, whose wcs value
(at slow_cold and slow) gives the least current and the longest delay.

The gate_trim bench (one read burst from dqs_rx to the slicer clock at first-edge
codes 0 and 15) was run at fast_hot, slow_fast_passives and fast_slow_passives at
-40 and 125 C, and at tt and slow at 1.14 and 1.26 V (``signoff sim
benches/crossed.toml gate_trim`` and ``signoff sim signoff/taprill.toml gate_trim
--at vdd=...``, 2026-12-22), only with the trim loads at 0.75 of their size, a
change that was not kept (failure notes, first-edge trim at code 15); every one of
those runs passed all 18 edges at both codes. The gate as it stands loses the
preamble pulse at code 15 at the locked slow corner and was not run at the
crossings.

Run cost
--------

CPU seconds are user plus system time of the ngspice process, one thread, on a
machine shared with other runs. Time points and iterations are those of the
transient from ``rusage all``, which do not move with machine load. Each cell gives CPU
seconds, time points and iterations.

.. list-table::
   :header-rows: 1

   * - Deck
     - slow_cold
     - fast_hot
     - slow_fast_passives
     - fast_slow_passives
   * - dq_term
     - 3, 4020, 8408
     - 2, 4020, 8376
     - 3, 4020, 8417
     - 2, 4020, 8305
   * - vref_gen
     - 44, 2199, 5192
     - 27, 2187, 4899
     - 28, 2196, 4877
     - 21, 2195, 5094
   * - dqs_rx
     - 270, 4213, 9484
     - 83, 4213, 9169
     - 75, 4213, 9417
     - 140, 4213, 9112
   * - gate_switch
     - 376, 4361, 16042
     - 423, 4630, 16427
     - 358, 4211, 15167
     - 420, 5242, 19017
   * - demux4
     - 1109, 14376, 36330
     - 281, 14140, 34841
     - 330, 14051, 34781
     - 251, 14599, 36708

Not run
-------

The delay lines were not run at the crossed corners (their every-code bench costs
about 2.5 CPU-hours a corner, and they are being redesigned), nor the lane. Of the
gate's design decks only gate_switch.sp was run there, so gate.sp and
gate_missing.sp (the missing-strobe case) have no figure at the crossings.
