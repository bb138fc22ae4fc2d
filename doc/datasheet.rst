Taprill read-path PHY slice
===========================

Taprill receives one DQ bit and its DQS pair at 1.6 Gb/s from two or more DRAM
ranks on a shared multi-drop bus, in the style of a DDR5 read path, on IHP SG13G2
1.2 V CMOS (sg13_lv devices). Reads of different ranks follow each other back to
back. Each rank keeps its own trained DQS delay, gate position and first-edge
trim, and the gap between reads of different ranks is the programmed CAS-to-CAS
baseline plus the spread of the first and last rank rounded up to whole tCK, plus
a guard. No compliance with any standard is claimed.

The analog lane (``analog/rx_top.spice``) terminates and equalises DQ, slices it on
both strobe edges with two trimmed StrongARM slicers and deserialises each half
1:4. The strobe path receives DQS, gates it over exactly 18 edges of a burst at a
trained position, delays it by the rank's DQS code and buffers it into the slicer
clocks. The logic (``rtl/``, ``taprill_top``) runs offset calibration, gate, DQS,
VREF and rank-to-rank training, widens the demux words to 16 bits and checks
mission traffic against its own PRBS7.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Data rate
     - 1.6 Gb/s a DQ (tCK 1.25 ns, BL16)
   * - VDD, VDDQ
     - 1.2 V ±5%
   * - Temperature
     - -40 to 125 °C
   * - Corners judged
     - tt (1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C, resistors and capacitors worst),
       fast (ff, 1.26 V, -40 °C, resistors and capacitors best)
   * - Ranks
     - one or two DIMMs of one or two ranks (six mode cases)
   * - Controller clock
     - 200 MHz ``clk_i``, derived from the 800 MHz ``clk800``
   * - DQS read burst
     - a 1 tCK toggle preamble (DQS_t high, then low, 0.5 tCK each: edges -2 and
       -1), 16 edges edge-aligned with DQ, DQS_t driven low for 0.5 tCK after
       edge 15, then Hi-Z. Before edge -2 DQS is driven low or Hi-Z on the
       terminated bus, where dqs_rx holds the low left by an earlier burst's
       postamble. The gate passes exactly 18 edges, so a preamble of two or more
       pulses is not supported

Analog ports
------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - ``dq``, ``dqs_t``, ``dqs_c``
     - in
     - pads (200 fF each at the controller)
   * - ``clk800``
     - in
     - 800 MHz clock for the gate's coarse placement
   * - ``rd_start``, ``rd_phase1..0``
     - in
     - read start and its phase within ``clk_i``, from the logic
   * - ``coarse3..0``, ``gcode_in8..0``, ``dcode_in7..0``, ``fcode_in3..0``
     - in
     - gate coarse position, gate fine code, DQS delay code, first-edge trim
   * - ``vref_code5..0``, ``trim_r5..0``, ``trim_f5..0``
     - in
     - VREF code and the sign-magnitude trim codes of both slicers
   * - ``odt_en``, ``odt_one``, ``cal_en``, ``gate_train``, ``frame_rst``
     - in
     - termination, one-rank leg, calibration input, gate training, frame reset
   * - ``rq3..0``, ``rwclk``, ``rfirst``
     - out
     - rise-slicer demux word, word clock and first-of-burst flag
   * - ``fq3..0``, ``fwclk``, ``ffirst``
     - out
     - the same for the fall slicer
   * - ``gate_sample``, ``missing``
     - out
     - strobe level at the gate's sampling instant, missing-strobe flag
   * - ``vddq``, ``vdd_ref``, ``vdd``, ``vss``
     - supply
     - termination and VREF supplies, core supply, ground

The logic's ports and register map are in ``doc/registers.rst``. A demux word is
valid from its wclk rising edge plus the demux's clock-to-output until the next
word clock, and the logic takes it on the falling edge of wclk.

Performance
-----------

Every figure comes from the schematic of every block (estimated wire loads) or
from the link model, as the source column says. Unless the column names another
run, the figures come from ``.ci/run`` on a clean clone of commit 9f57de2
(2026-12-22), in which the lane ran as two transistor runs of four reads. The lane
runs with the codes of the C++ reference routine, computed from the blocks' own
characterisation at the corner. 128 bits are compared at each corner, which
proves no error rate.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - PRBS7 errors in 128 bits, alternating ranks
     - 0
     - 0
     - 61
     - 0
     - schematic, lane
   * - far-rank eye height (mV, differential)
     - at least 70 at slow
     - 406
     - 335
     - 433
     - schematic, lane
   * - far-rank eye width (UI)
     - at least 0.45 at slow
     - 0.84
     - 0.86
     - 0.84
     - schematic, lane
   * - energy (pJ/bit, idle gaps included)
     - at most 15 at tt
     - 5.31
     - 4.35
     - 6.89
     - schematic, lane
   * - CTLE boost at 0.8 GHz (dB)
     - at least 6
     - 8.78
     - 7.56
     - 9.46
     - schematic, ctle bench (clean-clone CI, 2026-12-23)
   * - slicer offset after trim, 20 mismatch samples (mV), estimated by the trim
       rule from trip points at trim codes 0, 16, 31, 48 and 63, interpolated
       between them
     - at most 12
     - 2.95
     - 2.61
     - 3.33
     - schematic, slicer bench (signoff sim, 2026-12-23)
   * - slicer trim reach (mV)
     - at least 40
     - 88.0
     - 85.0
     - 95.0
     - schematic, slicer bench (signoff sim, 2026-12-23)
   * - slicer resolution of 20 mV, later of q and qb (ps)
     - at most 300
     - 229
     - 299.7
     - 182
     - schematic, slicer bench (signoff sim, 2026-12-23)
   * - DQS line range, largest step (ns, ps)
     - at least 1.25, at most 20
     -
     - 2.48, 17.2
     -
     - schematic, delay bench by hand at slow
   * - gate line range, largest step (ns, ps)
     - at least 1.25, at most 20
     -
     - 4.73, 14.6
     -
     - schematic, delay bench by hand at slow
   * - open_late pulses after one frame reset (32 tCK), from a power-up pulse in
       the first coarse stage at gate code 511
     - 0
     - 0
     - 0
     - 0
     - schematic, gate_flush bench in the clean-clone CI run of 9f57de2
   * - DQS edges of one read burst at the slicer clock, first-edge code 15, worst
       of -40 and 125 C (code 0: 18 at every corner)
     - 18
     - 18
     - 16
     - 18
     - schematic, gate_trim bench in the clean-clone CI run of 7bd05f2
   * - gate window at the tightest rank switch, worst of -40 and 125 C (tCK)
     - at least 0.15
     - 0.292
     - 0.165
     - 0.376
     - schematic, gate_switch bench (clean-clone CI, 2026-12-23)
   * - training time, worst mode case (µs)
     - at most 400
     - no case trains
     - no case trains
     - 177.3
     - model, clean-clone CI run of 9f57de2 (at fast)
   * - trained gap over the baseline (tCK)
     - at most 2
     - no case trains
     - no case trains
     - 2
     - model
   * - errors in 10^6 bits a mode case, six cases
     - 0
     -
     -
     - 0
     - model
   * - model eye against the lane (%)
     - at most 20
     - 3.8
     - 3.3
     - 1.6
     - model and schematic
   * - sampling margin at 1e-12, estimate (UI)
     - stretch, at least 0.3
     - 0, no case trains
     - 0, no case trains
     - 0.625
     - model, 3 ps rms jitter and 1.5 mV rms noise assumed

The delay-line figures come from ``signoff sim benches/delay.toml delay --corner
slow`` (schematic, 2026-12-20), run by hand because the every-code bench costs
5000 to 8000 CPU-s a corner.

Known limitations
-----------------

At tt and slow the strobe latency at DQS code 0 lies past the left edge of the
bit+2 eye (by 0.22 UI at tt and 0.99 UI at slow), so DQS training finds no left
edge there, no mode case trains on the model at those corners, and at slow every
bit is sampled about 0.5 UI late (61 errors). At tt bit 0 of rank 0 after the other
rank's burst is sampled 0.117 UI late (0.101 UI at fast), because one first-edge trim a rank is
centred between that case and the read after an idle bus (-0.058 UI). At slow the
first-edge trim at code 15 loses the preamble pulse (codes 1 to 14 were not run
there). The drawn slicer pair misses its
resolution on the extracted netlist, so the lane still simulates the schematic
slicers. The logic has not yet been routed through the OpenROAD flow within its
time. Every row not met, with its reason, is listed in ``signoff/pending``, and
``doc/failure_notes.rst`` keeps the designs tried.

Link model package
------------------

The link model installs with CMake (``cmake --install``) as libraries, headers,
the ``taprill_link`` program and a pkg-config file. ``model/README.md`` gives its
equations, inputs and the program's options.
