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

Not run at the crossed corners: the delay lines (their every-code bench costs about
2.5 CPU-hours a corner), the gate, dqs_rx, dq_term, vref_gen and demux4, whose
design decks set their corner by hand and have no signoff bench, and the lane.
