# Taprill

Taprill is the read path of a DRAM controller's PHY for one DQ bit and its DQS
pair at 1.6 Gb/s, in the style of a DDR5 read path, on IHP SG13G2 1.2 V CMOS
(sg13_lv devices). It reads two ranks that share one multi-drop DQ bus back to
back, with rank-to-rank switch training: each rank keeps its own trained DQS
delay, gate position and first-edge trim, and the gap between reads of
different ranks is the CAS-to-CAS baseline, plus the spread of the first and
last rank rounded up to whole tCK, plus a guard. No compliance with any standard
is claimed.

Every block is a hand-written SPICE subcircuit on the kit's devices, sized from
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
| dqs_rx | `analog/dqs_rx.spice` | differential strobe receiver that reads low on the idle bus |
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

The figures below come from the `lane` bench of `signoff/taprill.toml` in the
run of `.ci/run` on a clean clone on 2026-12-20 (`signoff run`, all three corners),
on the schematic of every block (no layout is extracted yet). The
lane ran with the codes of the C++ reference routine (`model/src/reference.cpp`)
computed from the blocks' own characterisation at the corner, not yet with codes
found by the logic on the link model, which is not built. Each lane reads 8 bursts
of BL16, alternating rank 0 (near) and rank 1 (far), with PRBS7 running on across
the bursts, so 128 bits are compared. A run of 128 bits proves no error rate.

| figure | row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| PRBS7 errors | prbs, prbs_typical | 0 | 0 | 66 | 0 | schematic, lane |
| bits compared | prbs_bits, prbs_bits_typical | at least 127 | 128 | 128 | 128 | schematic, lane |
| far-rank eye height at the slicer input (mV, differential) | far_eye_height | at least 70 at slow | 403 | 401 | 339 | schematic, lane |
| far-rank eye width (UI) | far_eye_width | at least 0.45 at slow | 0.84 | 0.84 | 0.91 | schematic, lane |
| energy per bit (pJ) | energy | at most 15 at tt | 3.85 | 3.36 | 5.12 | schematic, lane |
| rank-to-rank gap over the tCCD baseline (tCK) | | | 2 | 3 | 2 | reference routine on the schematic's timing |
| strobe latency at the trained code, rank 0 / rank 1 (UI) | | 2.5 | 2.51 / 2.46 | 3.01 / 3.01 | 2.49 / 2.47 | schematic, lane |
| strobe latency at DQS code 0, rank 0 (UI) | | | 2.26 | 3.01 | 1.73 | schematic, lane |
| bit 0 sampling phase from its eye centre, rank 0 / rank 1 / after idle (UI) | bit0_phase_* | within 0.1 | 0.045 / 0.037 / -0.057 | 0.399 / 0.357 / 0.395 | 0.058 / 0.047 / -0.030 | schematic, lane |
| missing-strobe events, lost words, flag errors | missing_strobe, lost_words, first_flag | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic, lane |
| lane CPU time (CPU-s for 223 UI) | | | 1979 (8.9 a UI) | 1927 (8.1 a UI, 237 UI) | 1962 (8.8 a UI) | ngspice, one thread |

At slow the strobe latency at DQS code 0 is already 3.01 UI, above the 2.5 UI
that puts strobe edge j on bit j+2, so the routine can only choose code 0 and every
bit is sampled about 0.5 UI late. The slow corner therefore fails the PRBS row and
the bit-0 rows, and its gap carries one extra tCK of guard because the gate window
was narrower than 0.1 tCK at 10 tCK. The DQS delay line must be redesigned with a
lower intrinsic delay before the slow corner trains.

The CTLE's output is the slicer input, so the eye height includes its gain. The
gap at tt is 10 tCK (tCCD 8, rank spread 0.69 tCK rounded up, guard 1); the gate
sits 112 ps and 549 ps inside its window at the tightest switch for rank 0 and
rank 1. The whole lane bench at tt used 3217 CPU-s, of which the transistor lane
took 1979, and the `spec` check of that CI run took 2609 s with the three corners
side by side, well above the 30 minutes that CI aims at. Rows not met yet, with
the reason for each, are listed in `signoff/pending` and printed by CI;
`doc/failure_notes.rst` keeps the design failures met so far.

![Board loss](doc/plots/channel_loss.png)
![Far-rank eye at tt](doc/plots/far_eye.png)

The eye plot is made by `doc/plots/make_plots.py` from the tt lane of that CI run
(schematic); the loss plot is the ac run of `benches/design/channel.sp`.

## Commands

    make lane              # builds the tools, then runs the lane bench at the typical corner
    make test              # unit tests, signoff run on every configuration in signoff/, the open items
    make delay CORNER=slow # every code of both fine delay lines at one corner (about 2.5 CPU-hours, not in CI)
    make rtl-lint          # Verilator lint and a Yosys synthesis of taprill_top that must map no latch
    make rtl-test          # the logic's Verilator unit benches

`make test` is what CI runs (`.ci/run`, which first installs the Debian
packages that the build uses).

The project needs `signoff`, the sign-off command of this workplace, together
with ngspice 45, Verilator 5, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run` prints a verdict on its last line, and only
`SIGNOFF PASS` means signed off. While any row stands in `signoff/pending` the
verdict is `SIGNOFF OPEN`: the run passes CI, and what is not met is printed
with its reason.
