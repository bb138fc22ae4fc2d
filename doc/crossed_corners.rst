Crossed corners
===============

The locked corners pair slow transistors with slow passives at 125 C and fast
transistors with fast passives at -40 C. Each block's shortest bench is also run
at the crossings that the specification's ranges allow, outside CI, by ``make
crossed``. It runs the ctle, slicer, strobe_buf, gate_trim and gate_flush benches
through ``benches/crossed.toml``, which includes the sign-off configuration and
adds these corners, and every design deck that sets its own corner through
``benches/crossed_decks.sh``. Supplies follow the process (1.14 V or 1.26 V) except
at fast_hot, which takes the low supply. A fifth corner, fast_hot_high, is run for
the DQS line only, because the line is fastest there.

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
   * - fast_hot_high (DQS line)
     - ff
     - 1.26 V
     - 125 C
     - bcs

Benches of the sign-off configuration
-------------------------------------

The figures below come from one run of ``make crossed`` (2026-12-23, commit
e3b7c2e, schematic). The gate_switch and gate_trim rows carry their own
temperatures, -40 and 125 C, so at each crossing those benches run at both in place
of the crossing's own, and both figures are given. A figure outside its row is
marked "missed".

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - slow_cold
     - fast_hot
     - slow_fast_passives
     - fast_slow_passives
   * - CTLE boost, worst of the pad's three levels, dB (ctle_boost, at least 6)
     - 7.66
     - 7.59
     - 7.49
     - 9.65
   * - CTLE boost at the one-rank level, dB
     - 7.54
     - 8.14
     - 7.46
     - 9.90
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
   * - CTLE input switch loss at 0.8 GHz, dB
     - 0.73
     - 0.08
     - 0.14
     - 0.09
   * - Slicer trim reach, mV (trim_range, at least 40)
     - 58.9
     - 129.8
     - 85.0
     - 95.0
   * - Slicer resolution of 20 mV, later of q and qb, ps (slicer_resolution, at most 300)
     - 426.1, missed
     - 184.6
     - 299.7
     - 182.1
   * - Slicer offset after the trim rule (no mismatch), and its LSB, mV
     - 0.59, 1.9
     - 3.83, 4.2
     - 0.05, 2.8
     - 2.49, 3.5
   * - Clock edge mismatch, ps (clock_edge_mismatch, at most 15)
     - 10.5
     - 9.4
     - 11.6
     - 7.1
   * - Clock skew, ps (clock_skew, at most 10)
     - 2.3
     - 5.6
     - 4.3
     - 1.6
   * - Gate window at the tightest switch, -40 and 125 C, tCK (gate_window, at least 0.15)
     - 0.165, 0.234
     - 0.332, 0.385
     - 0.198, 0.251
     - 0.356, 0.409
   * - Gate close and open latency, -40 C, ps
     - 366, 148
     - 226, 94
     - 348, 144
     - 192, 77
   * - Strobe edges at first-edge code 0, -40 and 125 C (strobe_edges_code0, 18)
     - 18, 18
     - 18, 18
     - 18, 18
     - 18, 18
   * - Strobe edges at first-edge code 15, -40 and 125 C (strobe_edges_code15, 18)
     - 16, 16, missed
     - 18, 18
     - 16, 16, missed
     - 18, 18
   * - First-edge trim reach, code 15 less code 0, -40 and 125 C, ps
     - no figure
     - 275, 298
     - no figure
     - 231, 256
   * - Open_late after the frame reset, latch opened after it (gate_flush_open_late, gate_flush_latch, both 0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Power-up pulse's open_late before the end of frame_rst, ns
     - 13.1
     - 15.4
     - 13.4
     - 16.0

What failed
-----------

Three rows still miss at a crossing. The CTLE's DQ-side pair leaves saturation at
fast_hot with the pad at VDDQ (design review, finding 35), and its gain spread at
fast_slow_passives is 0.211, because the pad-side bleed drops into triode at the
top of the output swing at the low level. The slicer resolves 20 mV at slow_cold
only in 426 ps on q falling (373 ps on the earlier output), because at -40 C and
1.14 V its latch regenerates from about 0.55 V, where both device types are barely
on (finding 32). At first-edge code 15 the gate loses the preamble pulse with slow
transistors at both temperatures and with either passives, exactly as at the locked
slow corner (design review, case G), so the crossings of the passives add nothing
new there. Each is listed in ``signoff/pending`` under crossed_corners, and the
attempts are in the failure notes.

Three misses of the first run were mended. The CTLE's boost at slow_cold was 5.80
dB, because the input switch's pmos carried 0.5 V of back bias at the pad's low
level. Its well now follows the pad in mission mode, and the row
ctle_boost_slow_cold holds the boost at slow transistors and -40 C in CI. The
slicer's trim reach at slow_cold was 33.0 mV, and its legs now take their gates from
vdd (finding 33). The gate's window at slow_cold was 0.137 tCK, and with a faster
close and open it is 0.165 tCK, held at every corner at both temperatures by the row
gate_window of the gate_switch bench.

Design decks at the crossed corners
-----------------------------------

The design decks of dq_term, vref_gen, dqs_rx, the CTLE's step, the gate, demux4 and
the DQS line
carry their own corner lines (the kit's corner sections, ``.temp``, the supply
parameter and the DRAM leg count), so signoff cannot run them as they are.
``benches/crossed_decks.sh DECK CORNER`` writes a copy of ``benches/design/DECK.sp``
with those lines replaced into ``build/crossed_DECK_CORNER`` and runs ngspice there.
It refuses a deck in which any corner line was left unchanged, and a deck with DRAM
drivers at a corner with no leg count. The DRAM pull-down takes the leg count nearest
34 ohm at VDDQ/2 at each crossing: 8 legs at slow_cold (32.3 ohm) and 7 at fast_hot,
slow_fast_passives and fast_slow_passives (32.9, 33.9 and 35.6 ohm). The gate's two
decks were run: ``gate.sp`` (placement, both ranks' codes, the fine and first-edge codes)
and ``gate_missing.sp`` (a cut burst and the missing flag), and the CTLE's
``ctle_step.sp`` (a pad step at the low and middle levels); ``gate_switch.sp`` takes
its corner from signoff and is a bench above. dqs_term is dq_term
under another name (the two netlists differ in nothing else), so the dq_term
figures hold for it.

The dq_term, vref_gen, dqs_rx, ctle_step, gate and gate_missing decks were run by
that ``make crossed``, three at a time, beside a CI run on the same machine. Its last
decks were then stopped to leave the machine to CI, so the demux4 and DQS line
figures are from the same script earlier the same day (commit 36893e3, one run each,
six at a time). Neither demux4 nor its deck has changed since. The DQS line and its
deck have not either, but its loads have: the slicer pair now has its new output
stage and its inputs sit 20 mV apart (failure notes, DQS line's block run). Run
again with them at slow_cold, where the line is slowest, the deck gave the same
figures to 0.01 ps. The
dq_term, vref_gen and dqs_rx figures repeat those of the first crossed runs
(2026-12-20) to the digits given. Every figure below is from the schematic. A figure
outside its limit is marked "missed". Limits are the plan's for each block. Where the
plan gives only a budget at typical, the row says so and the figure is not judged.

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
   * - ctle, error 6 ns after a 100 mV pad step at the low and middle levels, % of the step (settle_error_low_pct, settle_error_mid_pct)
     - none of its own (1.64 at the middle level at slow)
     - 0.48, 0.98
     - 0.90, 0.30
     - 0.80, 0.37
     - 0.82, 0.56
   * - gate, placement, code loads, edges, runts, missing and fine-code sampling in gate.sp (placement_ok, gcode_load_ok, edges_out, runt_windows, missing_ok, dcode_sample_ok)
     - 1, 1, 36, 0, 1, 1
     - met
     - met
     - met
     - met
   * - gate, strobe path rise and fall at fine code 0, ps (dqs_path_rise_ps, dqs_path_fall_ps)
     - none of their own
     - 92.5, 89.2
     - 62.1, 65.3
     - 96.3, 94.1
     - 49.3, 51.1
   * - gate, first edge at first-edge code 0 and 6, ps (first_edge_fcode0_ps, first_edge_fcode6_ps)
     - none of their own
     - 161, 278
     - 106, 200
     - 164, 295
     - 84, 155
   * - gate, cut burst: runts, edges, flag and calibration path in gate_missing.sp (runt_windows, window_edges_ok, missing_ok, gate_sample_ok, cal_ok)
     - 0, 1, 1, 1, 1
     - met
     - met
     - met
     - met
   * - gate, missing raised after open_late and cleared after frame_rst, ps
     - none of their own
     - 380, 603
     - 257, 373
     - 391, 601
     - 203, 302
   * - gate, supply current over gate.sp's reads, uA (i_vdd_ua)
     - 0.5 mW at tt (budget)
     - 683
     - 750
     - 688
     - 805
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
     - 208
     - 148
     - 222
     - 116
   * - demux4, widest wclk pulse, ps (wclk_width_max_ps)
     - none of its own
     - 1526
     - 1648
     - 2071
     - 1000
   * - dqs_delay, code 0, rising and falling, ps (code0_rise_ps, code0_fall_ps)
     - none of its own (the bit+2 rule, finding 20)
     - 1521, 1514
     - 982, 977
     - 1497, 1488
     - 826, 823
   * - dqs_delay, range, ns (range_ns, the smaller of rise and fall)
     - at least 1.25
     - 2.57
     - 1.93
     - 2.47
     - 1.68
   * - dqs_delay, largest and smallest step at the major carries, ps (carry_step_max_ps, carry_step_min_ps)
     - at most 20, above 0
     - 9.2, 7.2
     - 7.1, 5.6
     - 9.1, 7.1
     - 6.0, 4.9
   * - dqs_delay, rise against fall, and first pulse against a steady one, worst code, ps (mismatch_ps, first_edge_ps)
     - none of their own
     - 15.0, 58.6
     - 11.6, 5.6
     - 84.3, 150.9
     - 4.3, 4.2
   * - dqs_delay, line power at code 0 and full code, uW (power_code0_uw, power_full_uw)
     - 2.5 mW with strobe_buf at tt (budget)
     - 1139, 3120
     - 1237, 3565
     - 1170, 3136
     - 1462, 4297

At fast_hot_high (ff, 1.26 V, 125 C) the DQS line's deck gives code 0 in 839 and 836
ps (rising and falling), a range of 1.68 ns, carry steps of 4.9 to 6.1 ps, 8.0 ps
between rise and fall, a first pulse 2.4 ps off a steady one, and 1530 and 4453 uW at
code 0 and full code. Hot and high supply thus give the present line the same range
as fast_slow_passives (1.68 ns), above the 1.62 ns of the locked fast corner.

What the design decks showed
----------------------------

The first crossed runs found the gate's window at the tightest switch 0.137 tCK at
slow_cold, under the 0.15 tCK that the plan asks at every corner. The gate closed
381 ps after A's 9th falling edge and opened 168 ps after open_late there, against
333 ps and 177 ps at slow_fast_passives, so with slow transistors and the low supply
the close path is slower cold than hot, and the receiver's falling edge (271 ps
against 247 ps rising) brings A's last edge late to the gate. The locked slow corner
(125 C, 0.19 tCK) therefore did not bound the gate. With a stronger latch-state
inverter, missing-check nand and enable pull-up the close takes 366 ps and the open
148 ps there, and the gate_switch bench, which now holds the window at every corner
at both temperatures, gives 0.165 tCK (table above).

The gate's two design decks met every check at every crossing. In ``gate.sp`` both
ranks are placed, their codes load, 36 edges pass with no runt and the fine code is
sampled, and in ``gate_missing.sp`` a cut burst raises ``missing`` at open_late and
frame_rst clears it.

demux4 captured every word at every crossing. Its capture margin is smallest at
fast_slow_passives (116 ps against 208 ps at slow_cold), because it is the difference
of two delays that both shrink there (strobe edge to word clock 295 ps, to the
settled register 179 ps). Its widest wclk pulse, 2.07 ns at slow_fast_passives, is
the one that the lane's runs allow for by running 3 ns past the stimulus.

In the earlier run, with the slicer pair before its new output stage as its load,
the DQS line keeps its range, its steps and the order of its carries at every
crossing, and its range is smallest with fast transistors (1.68 ns at
fast_slow_passives). Its code-0 delay at slow_cold (1521 ps) is that of the locked
slow corner (1526 ps), which is already too long for the bit+2 rule (design review,
finding 20), so the crossings add no new failure of the present line. With slow
transistors and fast passives the full code is the weak point: the first pulse after
idle leaves 151 ps late against a steady one, and rise and fall differ by 84 ps (105
ps at the locked slow corner). This is the line's known loss of settling at slow full
code (failure notes, the DQS line and the preamble pulse). The line that calibration
will set is not built, so the crossings of finding 41 were run on the present line.

dq_term, vref_gen and dqs_rx met their limits at every crossing in the runs of
2026-12-20. dqs_rx's rising trip point stays above zero over the whole input
common-mode range, so an idle bus never turns it high, but at slow_cold its
hysteresis all but disappears: the rising trip point is 9.5 mV and the falling one
falls from 2.2 mV at 0.75 VDDQ to 0.4 mV at VDDQ, so the receiver relies on its
offset there rather than on hysteresis. Its supply current at fast_hot (1.34 mA) is
above the 1.2 mA that the plan budgets at typical. The termination legs stay inside
the spread of the locked corners, and the one-rank low level at slow_cold (0.556 x
VDDQ) is close to the 0.559 of the locked slow corner. vref_gen's runs print the
kit's warning that an rppd terminal is above its vmax, 3722, 756 and 240 times at
slow_cold, fast_hot and slow_fast_passives and never at fast_slow_passives. The same
deck was not run at tt here to see whether it warns there too.

Run cost
--------

CPU seconds are user plus system time of the ngspice process, one thread. The
``make crossed`` run shared the machine with a CI run, so its CPU seconds are high;
time points and iterations are those of the transient from ``rusage all``, which do
not move with machine load. Each cell gives CPU seconds, time points and iterations.
For the benches the CPU figure is the analysis time that ``rusage all`` gives, summed
over the bench's runs, and the gate_switch and gate_trim cells add both of their
temperatures. The ctle bench runs only operating points and small-signal analyses, 16
to 27 s a crossing.

.. list-table::
   :header-rows: 1

   * - Deck or bench
     - slow_cold
     - fast_hot
     - slow_fast_passives
     - fast_slow_passives
   * - dq_term
     - 1, 4020, 8408
     - 1, 4020, 8376
     - 1, 4020, 8417
     - 1, 4020, 8305
   * - vref_gen
     - 15, 2199, 5192
     - 9, 2187, 4899
     - 10, 2196, 4877
     - 8, 2195, 5094
   * - dqs_rx
     - 94, 4213, 9484
     - 31, 4213, 9169
     - 30, 4213, 9417
     - 56, 4213, 9112
   * - ctle_step
     - 36, 9014, 18485
     - 26, 9014, 18243
     - 26, 9014, 18298
     - 26, 9014, 18376
   * - gate
     - 182, 3832, 14480
     - 189, 3951, 14721
     - 169, 3611, 13324
     - 262, 4849, 18279
   * - gate_missing
     - 269, 4999, 18494
     - 269, 5061, 18207
     - 250, 4740, 17157
     - 323, 5862, 21439
   * - demux4 (earlier run)
     - 652, 14483, 36799
     - 107, 14284, 35549
     - 106, 14121, 35070
     - 111, 14668, 37071
   * - dqs_delay, 11 runs (earlier run; 497, 215195, 570761 at fast_hot_high)
     - 398, 215195, 583519
     - 384, 215195, 572255
     - 398, 215195, 584353
     - 485, 215195, 576936
   * - slicer bench
     - 181, 19254, 60000
     - 144, 19254, 57304
     - 144, 19254, 59077
     - 161, 19254, 57648
   * - strobe_buf bench
     - 851, 3066, 9121
     - 138, 3066, 9114
     - 125, 3066, 9018
     - 147, 3066, 9611
   * - gate_switch bench, -40 and 125 C
     - 407 and 311, 8614, 31318
     - 345 and 337, 9547, 34341
     - 359 and 324, 8667, 31563
     - 378 and 256, 10195, 36685
   * - gate_trim bench, -40 and 125 C
     - 313 and 244, 5764, 21194
     - 343 and 296, 7322, 26646
     - 285 and 275, 5775, 21208
     - 379 and 345, 8262, 30106
   * - gate_flush bench
     - 633, 4464, 16120
     - 604, 4500, 15568
     - 509, 4194, 14915
     - 586, 5133, 18133

The strobe_buf run at slow_cold took 851 CPU-s for the same time points and
iterations as the others, as its earlier run that day (310 CPU-s) did, and the cause
was not looked into.

Not run
-------

The lane was not run at the crossed corners, and neither was the every-code delay
bench, which costs 5000 to 8000 CPU-s a corner. The DQS line's deck with the present
slicer pair as its load was run again only at slow_cold (see above). The DQS line was run only through
its design deck at code 0, full code and the major carries, and the gate's fine line
only inside the gate's decks and the gate_flush bench.
