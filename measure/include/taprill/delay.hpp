// Figures of the delay bench.
#pragma once

#include <string>
#include <vector>

#include "taprill/record.hpp"
#include "taprill/waveform.hpp"

namespace taprill {

// Tables from analyse_table for slices of one line, in any order. Together they must hold
// codes 0 to count - 1 exactly once. Keys <name>_range_ns, _step_ps, _reversals, _code0_ps
// and _full_ps; a code is a reversal when its rise or fall delay does not exceed the code below.
Record analyse_line(const std::vector<Record>& slices, const std::string& name, int count);

// Columns: dq vref ctle_p ctle_n dqs_t dqs_c clk clkb. For each burst, data edges 0 to 13 from
// the DQS pad to the slicer clock that they raise, less the DQ path from the pad to the CTLE
// output; keys latency_code<C>_ui and dq_path_code<C>_ps by the burst's DQS code.
Record analyse_latency(const WaveTable& waves, const Record& sent);

// Columns: in out idd. Plan: vdd, spacing_ps, burst_ps (the first edge of a burst of 18 after
// idle), single_ps (three single pulses: at the old code, with the code switched in flight, at
// the new code), power_from_ps and power_to_ps. Keys first_edge_ps (first edge against the
// 8th), switch_shift_ps (the larger shift of the pulse in flight), old_code_ps, new_code_ps
// and power_mw.
Record analyse_burst(const WaveTable& waves, const Record& plan);

}  // namespace taprill
