// Figures from the bench runs: characterisation tables and the lane's results.
//
// Each run writes one wrdata file whose columns are named as below, and the stimulus
// writes a record of the reads it issued (burst<i>_rank, _command_ps, _edge0_ps, _bits and
// the codes of each read). Times in records are in ps, levels in V.
#pragma once

#include "taprill/eye.hpp"
#include "taprill/record.hpp"
#include "taprill/waveform.hpp"

namespace taprill {

// Columns: dq ctle_p ctle_n dqs_rx. Per rank: edge -2 after idle and after the other
// rank, data edges at the gate input, eye centres at the slicer input, pad levels.
Record analyse_front(const WaveTable& waves, const Record& sent);

// Columns: in out, and outb where the output of falling edges is inverted. The table plan
// (codes, edges, spacing_ps, idle_ps, start_ps); keys <name>_code, _rise_ps, _fall_ps and
// _first_ps (the first rising edge after idle).
Record analyse_table(const WaveTable& waves, const Record& plan, const std::string& name);

// Columns: dqs_in dqs_gated open_early open_late enable state (the gate's strobe enable
// and latch state). The gate alone: n0, td, the time to open after open_late and to close
// after the 9th falling edge, its data path and its first edge by first-edge code.
Record analyse_gate(const WaveTable& waves, const Record& sent);

// Lines "trip_rise CODE MV" and "trip_fall CODE MV" from an ngspice log.
Record analyse_slicer(const std::string& log, const std::string& origin);

// Counts of ngspice's "rusage all" as points_<name>, accepted_<name>, rejected_<name> and
// iterations_<name> (all Newton iterations of the run, its operating points included).
// The counts add up over the analyses of one circuit, so the last block of the log is the run's.
Record analyse_rusage(const std::string& log, const std::string& origin, const std::string& name);

// The characterisation that the reference routine reads, from the parts above.
Record combine(const Record& parts);

// Lines "vref_ratio CODE VALUE" from an ngspice log.
Record analyse_vref(const std::string& log, const std::string& origin);

// How far the DQS line reaches past the bit+2 eye, in UI: the eye's left edge less the
// sampling phase at code 0, and the phase at full code less the right edge. The phase at
// the trained code is taken from the bit centre, the shifts are the line's own change from
// the trained code.
struct StrobeReach {
    double code0_margin_ui = 0;
    double full_margin_ui = 0;
};
StrobeReach strobe_reach(const Eye& eye, double phase_ui, double code0_shift_ui, double full_shift_ui);

// Columns: dq vref ctle_p ctle_n dqs_t dqs_c dqs_rx clk clkb rq0..rq3 rwclk rfirst
// fq0..fq3 fwclk ffirst missing idd iref. Errors, eyes, energy, phases and latency.
Record analyse_lane(const WaveTable& waves, const Record& sent, const Record& codes, const Record& characterisation);

// One run of the lane and the record of the reads it was sent.
struct LanePiece {
    const WaveTable& waves;
    const Record& sent;
};

// The same figures over several runs, each starting from an idle bus: counts are summed, eyes
// are taken over the bits of every run, phases and delays are averaged over every burst, and
// idle_bit0_phase_ui over the first burst of each run. Energy is each run's own from its first
// preamble to the end of its last burst, summed and shared over all bits.
Record analyse_lane(const std::vector<LanePiece>& pieces, const Record& codes, const Record& characterisation);

}  // namespace taprill
