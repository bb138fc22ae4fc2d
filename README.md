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
| dq_term, dqs_term | `analog/dq_term.spice`, `analog/dqs_term.spice` | 40 ohm rppd termination to VDDQ with a PMOS switch |
| vref_gen | `analog/vref_gen.spice` | 64-step rppd-string DAC, 0.64 to 0.88 x VDDQ |
| ctle | `analog/ctle.spice` | source-degenerated CTLE with a calibration input switch |
| slicer | `analog/slicer.spice` | StrongARM with SR latch and a 6-bit sign-magnitude trim |
| dqs_rx | `analog/dqs_rx.spice` | differential strobe receiver that reads low on the idle bus |
| gate | `analog/gate.spice` | read placement in whole tCK, gate latch over 18 edges, first-edge trim, code registers |
| gate_delay, dqs_delay | `analog/gate_delay.spice`, `analog/dqs_delay.spice` | 9-bit and 8-bit delay lines of switched loads |
| strobe_buf | `analog/strobe_buf.spice` | clock and inverted clock to the slicers and demuxes |
| demux4 | `analog/demux4.spice` | 1:4 deserialiser with a 9-edge burst sequencer |
| rx_top | `analog/rx_top.spice` | the lane, as the blocks are wired |

## Results

RESULTS_TABLE

## Commands

    make lane    # builds the tools, then runs the lane bench at the typical corner
    make test    # unit tests, signoff run on every configuration in signoff/, the open items

`make test` is what CI runs (`.ci/run`, which first installs the Debian
packages that the build uses).

The project needs `signoff`, the sign-off command of this workplace, together
with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` prints
a verdict on its last line, and only `SIGNOFF PASS` means signed off. While any
row stands in `signoff/pending` the verdict is `SIGNOFF OPEN`: the run passes
CI, and what is not met is printed with its reason.
