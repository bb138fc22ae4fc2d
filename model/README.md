# Link model

The link model runs the logic (`taprill_top`, Verilated from `rtl/`) against a bit-by-bit model of
the analog lane and the DRAM ranks. The logic runs the whole training sequence and the mission
reads through its own ports; the C++ side only plays the lane and the DRAMs. Every read of rank r
returns the next 16 bits of the shared PRBS7 sequence, and each strobe edge samples the slicer
input where it lands:

    v(k) = sum_j b(k-j) * p_r(j*UI + phi) + n_k
    decision = sign(v(k) - vref_err - vos_s + trim_s * lsb_s)
    phi = t_dqs,r + L(code) - t_dq,r - 2 UI + e_first

We keep the whole-UI part of phi, so an edge trained onto the wrong bit reads wrong data. The
slicer input is the superposition of each 0 bit's pulse response on the bus's 1 level, so the
other rank's tail and the idle bus come in by themselves. VREF moves the input by the CTLE's DC
gain times the change at the pad, and the slicer's trip point comes from the trim table of the
code on the bus at that instant.

The gate follows the lane's rules. A read's coarse position is taken at rd_start, its fine code
one tCK before the open tap, and its DQS and first-edge codes at open_late. gate_sample is the
strobe level at open_late. The latch passes edges from its enable (open_late plus the measured
opening time) up to and including the 9th falling edge, and closes the measured closing time
later. A latch still open at the next open_late is closed there and raises `missing` until
frame_rst. Edges in the DQS line when the code changes finish their remaining share of the line at
the new code and move by `strobe_switch_ps` besides (-40 ps unless the characterisation gives
it), because the stages' loads do not switch together; the model counts the sampling edges caught
this way in mission reads (`switch_hits`), and the logic bench requires none. The demuxes count 9 edges a burst, load a word after the 4th and 8th decisions,
and send it with its word clock and first-of-burst flag. While cal_en is on, clk800 drives the
strobe path in place of DQS and the CTLE input is shorted to VREF.

## Characterisation keys

The model reads the characterisation file of the block runs (the keys that
`Characterisation::from` reads) and these keys besides. `taprill_measure pulse` writes them
from a front-end run, by a least-squares fit of the differential CTLE output against the bits
sent.

| key | meaning |
|---|---|
| `cl_tck` | read command to the preamble's rising edge at the DRAM |
| `rank0_dram_edge0_ps`, `rank1_dram_edge0_ps` | read command to data edge 0 leaving the DRAM, near and far slot |
| `pulse_step_ps` | tap spacing of every pulse response (1/16 UI) |
| `pulse_vref_v` | VREF during the two-DIMM front-end run |
| `ctle_gain` | DC gain from pad minus VREF to the differential CTLE output |
| `pulse_two_dimm_one_mv` | CTLE output with the bus at its 1 level, at `pulse_vref_v` |
| `pulse_two_dimm_near_start_ps`, `..._far_start_ps` | first tap after the bit leaves the DRAM |
| `pulse_two_dimm_near_mv`, `..._far_mv` | 128 taps over 8 UI, drop below the 1 level for one 0 bit |
| `pulse_one_dimm_one_mv`, `pulse_one_dimm_vref_v` | the same for one DIMM with slot 1 empty and odt_one on |
| `pulse_one_dimm_near_start_ps`, `pulse_one_dimm_near_mv` | its response |
| `ctle_noise_mv` | rms noise at the slicer input from `.noise` of the CTLE (optional) |
| `jitter_ps` | rms jitter of every sampling edge (optional, 3 ps) |
| `strobe_switch_ps` | extra move of an edge inside the DQS line at a code change (optional, -40 ps) |

Noise and jitter are assumptions. Without `ctle_noise_mv` the model takes 1.5 mV rms and says so
on standard error and as `noise_assumed = 1`. The one-DIMM strobe arrival is taken from the near
rank of the two-DIMM run, which the model also reports.

## Mode cases

The ranks of one DIMM share their stub's response and keep their own fly-by offset. The DQS
delays are spread 0.9 ns from the first rank to the last.

| mode | channel | ranks (slot, DQS delay) |
|---|---|---|
| 1D1R | one DIMM | near 0 |
| 1D2R | one DIMM | near 0, near 0.9 ns |
| 2D1R1R | two DIMMs | near 0, far 0.9 ns |
| 2D1R2R | two DIMMs | near 0, far 0.6 ns, far 0.9 ns |
| 2D2R1R | two DIMMs | near 0, near 0.3 ns, far 0.9 ns |
| 2D2R2R | two DIMMs | near 0, near 0.3 ns, far 0.6 ns, far 0.9 ns |

Mission reads alternate rank 0 and rank 1 with two ranks, and take every rank in turn with three
or four.

## Program

    taprill_link CHARACTERISATION [codes=FILE] [bits=N] [cases=1D1R,...] [logic=rtl|stand-in]
                  [seed=N] [spread_ps=PS] [bathtub_bits=N]

Each case starts from reset, trains and then reads `bits` bits, each burst compared bit for bit
by the program and by the logic's own checker. The codes of the 2D1R1R case are written in the
keys of `taprill_codes`, so the lane bench can run with them. When that case does not train, the
file holds one comment line with its flags and no codes.

A case that does not train is a result, not an error. It prints `case_NAME_trained = 0` and
`case_NAME_flags` (the flags register, 32 for dqs_eye), and none of its other case figures, and
the program exits 0. The program exits non-zero for an unreadable or incomplete
characterisation, a bad argument, or a logic that neither finishes nor flags its training
(or its mission reads) within the bench's limit.

| figure | meaning |
|---|---|
| `case_NAME_trained`, `case_NAME_flags` | every case |
| `case_NAME_train_us`, `_bits`, `_errors`, `_gap_tck`, `_margin_ui`, `_odt_faults`, `_switch_hits` | a case that trained |
| `untrained_cases` | cases whose training failed |
| `train_us` | link time of training, worst case, given only when every case trained |
| `gap_over_base_tck` | trained gap over tCCD, worst case, given only when every case trained |
| `errors` | wrong or missing bits over every case; a case that fails to train counts all its bits |
| `case_bits` | fewest bits compared in a case |
| `cases` | cases that trained and ran |
| `margin_ui` | width of the bathtub at an estimated 1e-12, narrowest rank of any case |
| `eye_mv` | eye height of the far rank at the slicer input on the lane bench's own 8 reads, no noise |

The bathtub is an estimate. For each of the first 40,000 sampled bits of a case the model takes
the slicer input at offsets of -0.5 to 0.5 UI around the trained sampling instant, and adds the
probability that Gaussian noise (the assumed voltage noise, and the jitter times the local
slope) crosses the threshold. The error rate at an offset is the mean over those bits.

Until the RTL builds, the program and the logic bench can run a C++ stand-in
(`logic=stand-in`). It trims the slicers by the trim rule and sweeps the DQS and VREF codes through
the lane, but takes the gate placement, first-edge trim and gap from the reference routine, so
its figures say nothing about the logic.

## Package

`cmake --install build/cmake --prefix PREFIX` installs the libraries (`taprill_model`,
`taprill_measure_lib` and, when Verilator built it, `taprill_rtl`), the headers under
`include/taprill`, the programs `taprill_link`, `taprill_codes` and `taprill_measure`, the three
synthetic characterisation files under `share/taprill/examples`, and `taprill.pc`. A program
needs nothing else:

    export PKG_CONFIG_PATH=PREFIX/lib/pkgconfig
    g++ -std=c++17 my_link.cpp $(pkg-config --cflags --libs taprill) -o my_link

`model/tests/consumer.cpp` is such a program. It loads a characterisation, trains the 2D1R1R
case through the Verilated logic and reads 20,000 bits. The ctest `model_install` installs the
build into an empty prefix, builds the consumer with pkg-config alone and runs it on the
installed fast example, which must train with no error.

## Logic bench

`benches/rtl.sh` runs `taprill_link_bench` on the three synthetic characterisation files in
`tests/cases` (from `tests/cases/make_characterisation.py`, which also writes `synthetic_tt.txt`
for the model's unit tests) and prints `failures`, `listed_misses` and `cases`, with one comment
line for each case. It needs the Verilated logic, so a build without `rtl/` fails it rather than
falling back on the stand-in. It then runs the mode cases, the codes against the reference and
the bit-0 cases again on the files that `benches/lane.sh` wrote from its block runs at each corner
(`measured_CORNER.txt`, each naming its run). A case listed in `tests/cases/known_misses.txt` with
its reason is printed and not counted when it fails; a listed case that passes, or is not run,
counts as a failure, so the list stays exact.

## Agreement with the lane

    taprill_agreement CHARACTERISATION SENT LANE_FIGURES [SENT]...

The lane bench trains the 2D1R1R case at the rank spread of its own front-end run and prints the
logic's codes, but runs the transistor lane with the reference routine's codes while the logic
cannot train at every corner. `taprill_agreement` then builds the model's slicer input from the
two-DIMM pulse responses on exactly the reads the lane sent (its PRBS7 bits, ranks and DRAM edges),
takes each rank's eye height as the lane does, and prints `eye_model_error_pct`, the worst rank's
100 |model - lane| / lane against the lane's `rank<r>_eye_mv`.

When the lane is split into several runs, each run's sent record is given, the first before
LANE_FIGURES and the others after it. Every run starts from an idle bus, so the model builds one
slicer input for each run and takes each rank's eye over its bursts of every run, the lowest 1 and
the highest 0 phase by phase, as `taprill_measure lane` does over the same runs.

| case | passes when |
|---|---|
| six modes at each corner | trained, 20,000 bits without error, gap at most tCCD + 2, no missing strobe, every gate inside the reference routine's window (after the other rank's close, before edge -2 after idle and after the other rank) |
| six modes at slow and fast, DRAM driver at 30.6 and 37.4 ohm | the same, with every pulse response scaled by the swing (+6.3% and -5.6%) |
| offset beyond trim, rise and fall | training fails with that slicer's flag |
| missing strobe, and a burst cut to 5 edges | mission stops with `missing`; after frame_rst 100 reads arrive intact |
| isolated read | one read after idle arrives intact |
| gap 9, 10 and 11 tCK | equal rank delays at tCCD 7, 8 and 9 train to tCCD + 2 and read cleanly; at 9 tCK a window flag also passes |
| equal rank delays | four ranks at one delay train to tCCD + 2 |
| wrong edge pairing | with the strobe 1.25 UI late only the bit+3 eye is in reach, and DQS training flags it |
| threshold error | VREF 30 mV high and low, trained and clean |
| VREF centre, each corner | with the 1 level raised to VDDQ (the synthetic tables put it at 0.975 x VDDQ), the code trained on the real VREF table leaves the worst rank at least three quarters of the margin it has at the middle of the limits found with a table stretched to 0.60 to 1.05 x VDDQ; 2D1R1R, trained and clean |
| arrival sweep | both ranks' arrival over one tCK in 64 steps, cpt within 2 codes, 2,000 bits clean, with the tables of the three corners and with the fast gate line slowed to 1, 2, 3 and 4 times its step |
