# Taprill

Taprill is the read path of a DRAM controller's PHY for one DQ bit and its DQS
pair at 1.6 Gb/s, in the style of a DDR5 read path, on IHP SG13G2 1.2 V CMOS
(sg13_lv devices). It reads two ranks that share one multi-drop DQ bus back to
back, with rank-to-rank switch training: each rank keeps its own trained DQS
delay, gate position and first-edge trim, and the gap between reads of
different ranks is the CAS-to-CAS baseline, plus the spread of the first and
last rank rounded up to whole tCK, plus a guard. No compliance with any standard
is claimed.

The datasheet (`doc/datasheet.rst`) gives the product's ports, operating conditions
and figures. Every block is a hand-written SPICE subcircuit on the kit's devices, sized from
gm/ID and inverter-delay tables built here from ngspice sweeps (`sizing/`).
The board and the DRAM drivers are the project's own bench models (`channel/`).

## Block diagram

    rank 0 (near stub)   rank 1 (far stub)              controller die
    POD DQ/DQS drivers   POD DQ/DQS drivers
    + ODT, 250 fF pads   + ODT, 250 fF pads
            \                  /
          40 ohm trace, two DIMM stubs (RLGC ladders, DQS as a coupled pair)
                      |
     pads 200 fF -+- dq_term -- ctle --+-- slicer (rise) -- demux4 --+
                  |     vref_gen --^   +-- slicer (fall) -- demux4 --+-- words, wclk, first
                  +- dqs_term x2 -- dqs_rx -- gate -- dqs_delay -- strobe_buf
                                               ^  \_ gate_delay
                                      clk800 --+

| block | file | function |
|---|---|---|
| dq_term, dqs_term | `analog/dq_term.spice`, `analog/dqs_term.spice` | 40 ohm rppd termination to VDDQ with a PMOS switch, and a 60 ohm leg (odt_one) for one-rank mode |
| vref_gen | `analog/vref_gen.spice` | 64-step rppd-string DAC, 0.64 to 0.88 x VDDQ |
| ctle | `analog/ctle.spice` | source-degenerated CTLE with a PMOS current bleed and a calibration input switch |
| slicer_pair | `analog/slicer_pair.spice` | two StrongARM slicers (rise and fall) with SR latches and 6-bit sign-magnitude trim DACs |
| dqs_rx | `analog/dqs_rx.spice` | differential strobe receiver with hysteresis, which holds low on the idle bus after a driven-low postamble |
| gate | `analog/gate.spice` | read placement in whole tCK on a clock that rests between reads, gate latch over 18 edges, first-edge trim, code registers |
| gate_delay, dqs_delay | `analog/gate_delay.spice`, `analog/dqs_delay.spice` | 9-bit and 8-bit delay lines of switched loads |
| strobe_buf | `analog/strobe_buf.spice` | clock and inverted clock to the slicers and demuxes, two stages each |
| demux4 | `analog/demux4.spice` | 1:4 deserialiser with a 9-edge burst sequencer |
| rx_top | `analog/rx_top.spice` | the lane, as the blocks are wired |

The logic (`rtl/`, SystemVerilog) holds the register file (map in
`doc/registers.rst`), the read FIFO, the PRBS7 generator and aligned checker, the
offset calibration, gate, DQS, VREF and rank-to-rank training, mission traffic and
the sequencer that runs them with a time-out on every step. The link model
(`model/`, C++) runs the Verilated `taprill_top` against a bit-by-bit model of the
lane and the DRAM ranks; `model/README.md` gives its equations and inputs.

## Results

Every figure below is from the schematic of every block (the lane runs no
extracted layout yet) or from the link model, as its source column says. The runs that made them,
all on 2026-12-20:

- **tt lane (A):** the block runs of `signoff sim signoff/taprill.toml lane
  --corner tt` at commit 9d451f0, then the model and the whole transistor lane by
  `benches/lane.sh lane` of commit 9d0ad8d in the same folder, after the first
  script had stopped because the logic did not train the lane's case.
- **slow lane (B):** the block runs of the same command at slow, then the DQS line
  table again (its longer slow idle time) and the rest by `benches/lane.sh lane` of
  commit 8ef4c36.
- **fast lane (C):** `.ci/run` on a clean clone of commit 46f8584 (same circuits
  and lane deck, apart from the lane's 1 Gohm node shunt, which moved bit 0 after
  idle by 3.4 ps and the eye by 0.03 mV at fast in a rerun).
- **model at fast (D):** `signoff sim signoff/taprill.toml lane --corner fast` at
  commit c7c393b, whose lane used the logic's codes; the model's eye against that
  lane is 3.6%.
- **blocks and logic (E):** the ctle, slicer and strobe_buf benches from run C
  (their circuits are unchanged since); the logic and reset benches
  (`signoff sim signoff/taprill.toml rtl` and `reset`) at commit 530c391.
- **model at fast (F):** `signoff sim signoff/taprill.toml model --corner fast` at
  commit 65ac81c, after the logic's VREF search took the rail code for an upper
  limit past the DAC (2482 CPU-s, 2464 of them in the block runs).
- **tt lane in two runs (G, 2026-12-21):** `signoff sim signoff/taprill.toml lane
  --corner tt` at commit 48fca53, its lane measured by `taprill_measure` of commit 091cd97 (a
  word placed by its wclk rise): the lane as two runs of four reads, demux4's wider
  wclk pulse with the logic's capture on its fall, and the slicer pair's stronger
  latch. Its figures stand in the tt column of the lane rows below.
- **slicer (H, 2026-12-21):** the slicer bench at tt, slow and fast and its 20
  mismatch samples at tt, after the latch change, and the ctle bench at slow.
- **clean-clone CI (I, 2026-12-21):** `.ci/run` on a clean clone of commit 3385301,
  the same circuits and benches as run G, which took 79 minutes on 8 cores. Its
  figures stand in the slow and fast columns of the lane rows below. It failed one
  row that is not pending, lost_words at slow: the fall demux's last wclk of the
  first lane run had not fallen when the run stopped at the stimulus's end. The lane
  runs now go on 3 ns longer (`doc/failure_notes.rst`, last word cut off at slow).
  The first lane run at slow, run again by hand from run I's folder with the 3 ns
  tail (ngspice, 1838 s, 11190 time points) and measured with run I's second run,
  gives 0 lost words, 0 flag errors and 61 errors (the slow corner's late sampling);
  the whole CI did not run again until run L.
- **gate flush (J, 2026-12-22):** `signoff sim signoff/taprill.toml gate_flush
  --corner tt,slow,fast` on the circuits and logic of commit 8d41e0a, with the
  logic's frame reset of 32 tCK, and the same deck at the crossed corners slow_cold
  and fast_hot (`signoff sim benches/crossed.toml gate_flush`). The deck's 20 ps
  maximum step, run again at 10 ps at slow, moved the pulse's lead by 18 ps (13.21
  against 13.23 ns) and left both flags as they were.
- **model at fast (K, 2026-12-22):** `signoff sim signoff/taprill.toml model --corner
  fast` at commit 8d41e0a, with the longer frame reset (1849 CPU-s, 1832 of them in
  the block runs). Every case trains, 177.3 us at worst, tCCD + 2, 0 errors in 10^6
  bits a case and a margin of 0.625 UI, as in run F but for the training time.
- **clean-clone CI (L, 2026-12-22):** `.ci/run` on a clean clone of commit 9f57de2,
  which took 66 minutes on 8 cores and passed (SIGNOFF OPEN, every failure on the
  pending list). Its lane figures are those of runs G and I, except at slow, where
  the 3 ns tail gives 0 lost words and 61 errors (63 in run I); its model bench gives
  the training time of run K.
- **gate trim (M, 2026-12-22):** `signoff sim signoff/taprill.toml gate_trim --corner
  tt,slow,fast` at commit 1f4a704: one read burst from dqs_rx through the gate,
  dqs_delay at code 0 and strobe_buf into the slicer pair and both demuxes, at
  first-edge codes 0 and 15, at -40 and 125 C (about 290 s of ngspice a run). At
  slow code 15 loses the preamble pulse; the attempts to mend it, none kept, are in
  `doc/failure_notes.rst`. The clean-clone CI run of 7bd05f2 (`.ci/run`, about 46
  minutes on 8 cores, SIGNOFF OPEN with every failure pending) gave the same edge
  counts, and its lane and model figures are those of the runs above.
- **clean-clone CI (N, 2026-12-23):** `.ci/run` with `CI=true` on a clean clone of
  commit 9ca1cf6, with the CTLE's input switch on its own well, the slicer's trim
  legs on vdd and its pull-downs on q and qb, and the gate's faster close and open,
  run on 8 cores beside the crossed-corner runs. The rows marked N are its ctle,
  slicer, strobe_buf and gate_switch figures, which the clean-clone run of e3b7c2e
  before it gave alike; that run stopped at slow in the lane's DQS line run
  (`doc/failure_notes.rst`). Run N took about 58 minutes and passed (SIGNOFF OPEN,
  every failure on the pending list). Its lane gives 0, 64 and 0 PRBS7 errors at tt,
  slow and fast, a far-rank eye at slow of 346 mV and 0.84 UI, 5.25 pJ/bit at tt and
  a model agreement of 4.2, 2.0 and 1.4%; the table's lane figures are still those of
  the earlier runs named beside them.

The lane runs with the codes of the C++ reference routine
(`model/src/reference.cpp`), computed from the blocks' own characterisation at
the corner, and prints the logic's codes beside them. Each lane reads 8 bursts of
BL16, alternating rank 0 (near) and rank 1 (far), with PRBS7 running on across the
bursts, so 128 bits are compared. A run of 128 bits proves no error rate. Since run G
the 8 bursts are two transistor runs of four, side by side, the first opening with
rank 0 and the second with rank 1 after an idle bus, the second continuing the
PRBS7 sequence. A rank's bit-0 figure then takes only its bursts that follow the
other rank's, and the idle figure the worse of the two reads after idle. In runs A
to C a rank's bit-0 figure averaged all its bursts, so rank 0's included its read
after idle.

| figure | row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| PRBS7 errors | prbs, prbs_typical | 0 | 0 | 61 | 0 | schematic, lane (G, L) |
| bits compared | prbs_bits, prbs_bits_typical | at least 127 | 128 | 128 | 128 | schematic, lane |
| far-rank eye height at the slicer input (mV, differential) | far_eye_height | at least 70 at slow | 406 | 335 | 433 | schematic, lane |
| far-rank eye width (UI) | far_eye_width | at least 0.45 at slow | 0.84 | 0.86 | 0.84 | schematic, lane |
| energy per bit (pJ) | energy | at most 15 at tt | 5.31 | 4.35 | 6.89 | schematic, lane |
| model eye against the lane's on the same bits (%) | model_agreement | at most 20 | 3.8 | 3.3 | 1.6 | model and schematic (G, I) |
| rank-to-rank gap over the tCCD baseline (tCK) | | | 2 | 2 | 2 | reference routine on the schematic's timing |
| strobe latency at the trained code, rank 0 / rank 1 (UI) | | 2.5 | 2.54 / 2.52 | 3.04 / 3.09 | 2.52 / 2.50 | schematic, lane |
| DQS line's reach before the bit+2 eye at code 0, worst rank (UI) | dqs_code0_margin | at least 0.1 | -0.22 | -0.99 | 0.28 | schematic, lane |
| DQS line's reach past the bit+2 eye at full code, worst rank (UI) | dqs_full_margin | at least 0.1 | 2.68 | 4.27 | 1.47 | schematic, lane |
| bit 0 sampling phase from its eye centre, rank 0 / rank 1 / after idle (UI) | bit0_phase_* | within 0.1 | 0.117 / 0.074 / -0.058 | 0.60 / 0.43 / 0.45 | 0.101 / 0.075 / -0.040 | schematic, lane |
| open_late pulses after the logic's frame reset, from a power-up pulse in coarse stage 0 at gate code 511 | gate_flush_open_late | 0 | 0 | 0 | 0 | schematic, gate_flush bench (J) |
| gate latch left open after that frame reset | gate_flush_latch | 0 | 0 | 0 | 0 | schematic, gate_flush bench (J) |
| that pulse's open_late before the end of frame_rst (ns) | | | 15.0 | 13.2 | 16.2 | schematic, gate_flush bench (J) |
| DQS edges of one read burst at the slicer clock, first-edge code 0 / 15, worst of -40 and 125 C | strobe_edges_code0, strobe_edges_code15 | 18 | 18 / 18 | 18 / 16 | 18 / 18 | schematic, gate_trim bench (M) |
| first-edge trim, first clock edge at code 15 less code 0, at -40 / 125 C (ps) | | | 280 / 313 | preamble lost | 230 / 255 | schematic, gate_trim bench (M) |
| missing-strobe events, lost words, flag errors | missing_strobe, lost_words, first_flag | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic, lane (G, L) |
| lane CPU time (CPU-s for 301 UI in two runs) | | | 4475 (14.9 a UI) | 4071 (13.5 a UI) | 4280 (14.2 a UI) | ngspice, one thread, loaded machine |
| lane time points, iterations (both runs) | | | 10940 + 10895, 40862 + 40601 | 10885 + 10854, 38164 + 38037 | 10890 + 10868, 40033 + 39825 | ngspice `rusage all` |
| training time, worst mode case (us) | training_time | at most 400 | no case trains | no case trains | 177.3 | model with the Verilated logic (A, B, K) |
| trained gap over the baseline (tCK) | trained_gap | at most 2 | no case trains | no case trains | 2 | model |
| errors, fewest bits a case, cases run | model_errors, model_bits, model_cases | 0, 10^6, 6 | 6 untrained | 6 untrained | 0, 10^6, 6 | model |
| sampling margin at 1e-12, estimate (UI) | sampling_margin (stretch) | at least 0.3 | 0, no case trains | 0, no case trains | 0.625 | model (F, L), 3 ps rms jitter and 1.5 mV rms noise assumed |
| CTLE boost at 0.8 GHz, worst of the pad's three levels (dB) | ctle_boost | at least 6 | 8.78 | 7.56 | 9.46 | schematic, ctle bench (N) |
| CTLE boost at slow transistors, 1.14 V and -40 C (dB) | ctle_boost_slow_cold | at least 6 | | 7.66 | | schematic, ctle bench (N) |
| CTLE DC gain spread over the pad's levels | ctle_gain_spread | at most 0.2 | 0.128 | 0.066 | 0.181 | schematic, ctle bench (N) |
| CTLE headroom above Vdsat (mV) | ctle_headroom | at least 50 | 79.9 | 60.5 | 75.6 | schematic, ctle bench (N) |
| slicer offset after the trim rule, worst of 20 mismatch samples, estimated from trip points at trim codes 0, 16, 31, 48 and 63, interpolated (mV) | slicer_offset | at most 12 | 2.95 | | | schematic, slicer bench (N) |
| slicer trim reach before trim (mV) | trim_range | at least 40 | 88.0 | 85.0 | 95.0 | schematic, slicer bench (N) |
| slicer resolution of 20 mV, later of q and qb (ps) | slicer_resolution | at most 300 | 228.9 | 299.7 | 182.1 | schematic, slicer bench (N) |
| clk and clkb edge spread, skew (ps) | clock_edge_mismatch, clock_skew | at most 15, 10 | 9.2, 1.7 | 11.6, 4.3 | 7.1, 1.6 | schematic, strobe_buf bench (N) |
| gate window at the tightest switch, -40 / 125 C (tCK) | gate_window | at least 0.15 | 0.292 / 0.338 | 0.165 / 0.234 | 0.376 / 0.422 | schematic, gate_switch bench (N) |
| logic bench failures, listed misses, cases | logic_bench, logic_cases | 0, -, at least 8 | 0, 19, 120 | | | model with the Verilated logic (E) |
| unknown output bits after reset, bits checked | reset_unknown, reset_outputs | 0, at least 1 | 0, 103 | | | Icarus |

The every-code delay bench runs by hand (`make delay`), outside CI. At slow
(`signoff sim benches/delay.toml delay --corner slow`, 8060 CPU-s) the DQS line
gave 1526 ps at code 0, 2.48 ns of range, a largest step of 17.2 ps and no
reversal, and the gate line 4.73 ns, 14.6 ps and no reversal; its latency run then
stopped, because at slow and full code the DQS line loses the preamble's first
pulse (`doc/failure_notes.rst`). The latency run alone (`DELAY_RUNS=latency make
delay CORNER=...`, schematic, run on 2026-12-20 and 21) gives 2.23 and 5.56 UI at
code 0 and full code at tt, and 1.71 and 4.33 UI at fast. At tt an earlier version of the bench gave the
DQS line 2.05 ns of range, a largest step of 11.2 ps and no reversal.

At tt and slow the strobe latency at DQS code 0 (2.27 and 3.05 UI) lies past the
left edge of the bit+2 eye, so the logic's DQS training finds no left edge and no
mode case trains on the characterisation measured there; at slow the reference
routine can only choose code 0, every bit is sampled about 0.5 UI late and the
slow corner fails the PRBS row and the bit-0 rows. The DQS delay line still has
to be redesigned with a lower intrinsic delay (`doc/failure_notes.rst`, strobe
path, where the designs tried so far are kept: three current-starved variants, a
half-rate line and a current-mode line, none of which met the code-0 latency at
slow and the range at fast together). At fast the logic trains every
mode case on the model, four ranks included. The gate leaves each rank at least
0.19 tCK of window at the tightest switch (gate_switch design deck), and the gap is
10 tCK (tCCD + 2) at every corner.

The logic bench closes every loop on synthetic characterisation files of the three
corners (`tests/cases`, with their generator) and runs every mode case again on the
files that the lane bench measured at tt, slow and fast (`tests/cases/measured_*.txt`);
the cases that fail there, all from the DQS line's latency but one, are listed in
`tests/cases/known_misses.txt` with their reasons. Error rates and margins from the
model are estimates that assume 3 ps rms random jitter and 1.5 mV rms of noise.

CPU time: the lane bench costs about 6300 to 6600 CPU-s a corner (about 2100 of them
in its block runs and 4100 to 4500 in its two lane runs, runs G and I), and the model
bench repeats the block runs. The gate_flush bench costs 350 to 420 CPU-s a corner (run J).
The whole clean-clone CI run I took 79 minutes. Each run's time points
and iterations are in the bench log (`points_*`, `iterations_*`). Rows
not met yet, with the reason for each, are listed in `signoff/pending` and printed
by CI; `doc/failure_notes.rst` keeps the design failures met so far, and
`doc/crossed_corners.rst` the runs at the crossed corners.

### Slicer pair layout

The slicer pair is drawn by `layout/slicer_pair.py` (gdstk over the kit's
PCells, run by `make layout` into `build/layout`), with its own configuration
`signoff/slicer_pair.toml`. Each StrongARM is mirrored about its own axis with the
clock on the axis, the input pair is a common centroid with dummies, and each side's
trim legs fill one row with dummies at its ends. In `signoff run signoff/slicer_pair.toml` (2026-12-23,
extracted layout) DRC and LVS pass, the cell takes 6483.9 um2 and 487.4 fF of
wiring, and the later of q and qb, which the slicer bench judges, crosses 303.5 ps
after the clock at tt, 429.8 ps at slow and 217.6 ps at fast for 20 mV, against
300 ps (the earlier output 251.5, 356.1 and 180.8 ps). The extracted wiring on the
latch nodes is several times the schematic's estimates (tail 42.5 fF, midp 11.1 fF,
setn 9.7 fF, q 9.8 fF), and the wiring on setn and q sets the delay at slow. The
schematic keeps its estimates, with which it meets its own rows, so the lane still
runs the schematic slicers. The
layout's planted fault (bit 3's stacked trim switch drawn with its strips swapped,
`tests/faults/slicer_switch_order.patch`) fails LVS.

![Slicer pair layout](doc/plots/slicer_pair_layout.png)

The layout picture is made by `doc/plots/layout_png.py` (KLayout, with the kit's layer
colours) from the GDS that `make layout` builds.

![Board loss](doc/plots/channel_loss.png)
![Far-rank eye at tt](doc/plots/far_eye.png)

The eye plot is made by `doc/plots/make_plots.py` from the tt lane of the earlier
lane (before the blocks were repaired, schematic); the loss plot is the ac run of
`benches/design/channel.sp`.

## Commands

    make lane              # builds the tools, then runs the lane bench at the typical corner
    make test              # unit tests, signoff run on every configuration in signoff/, the open items
    make delay CORNER=slow # every code of both fine delay lines at one corner (5000 to 8000 CPU-s, not in CI)
    make crossed           # every block's shortest bench and design deck at the crossed corners (about 2.5 CPU-hours, not in CI)
    benches/crossed_decks.sh DECK CORNER  # one design deck at one crossed corner, by hand
    benches/trim_table.sh [CORNERS] [CONFIG]  # the gate_trim bench at all sixteen first-edge codes, by hand
    make rtl-lint          # Verilator lint and a Yosys synthesis of taprill_top that must map no latch
    make rtl-test          # the logic's Verilator unit benches
    make flow              # the logic through the stock OpenROAD flow, timed at slow and fast (over an hour, not in CI)
    make layout            # the slicer pair's GDS and LVS schematic under build/layout (needs gdstk and the klayout module in $PYTHON_EXE)

`make test` is what CI runs (`.ci/run`, which first installs the Debian
packages that the build uses).

The project needs `signoff`, the sign-off command of this workplace, together
with ngspice 45, Verilator 5, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run` prints a verdict on its last line, and only
`SIGNOFF PASS` means signed off. While any row stands in `signoff/pending` the
verdict is `SIGNOFF OPEN`: the run passes CI, and what is not met is printed
with its reason.
