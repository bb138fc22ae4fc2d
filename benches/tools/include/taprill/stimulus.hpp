// Bench stimulus: DRAM pre-driver waveforms, the controller's clock and buses, and the bits sent.
#pragma once

#include <array>
#include <random>
#include <string>
#include <vector>

#include "taprill/record.hpp"
#include "taprill/schedule.hpp"

namespace taprill {

struct LanePlan {
    double tck_ps = 1250;
    int start_tck = 24;
    int reads = 8;
    int gap_tck = 10;
    int lead_gap_tck = 0;                // spacing of the first two reads, where it differs from gap_tck
    std::vector<int> ranks{0, 1};
    int cl_tck = 8;                      // read command to the preamble's rising edge at the DRAM
    std::vector<double> flyby_ps{0, 0};  // command fly-by to each rank
    double dram_edge_ps = 80;
    double jitter_ps = 0;                // rms, on every DRAM edge
    unsigned jitter_seed = 1;
    unsigned prbs_state = 0x7f;
    double vdd = 1.2;
    double vddq = 1.2;
    // pre-driver levels that turn a DRAM leg on and off
    double pullup_on = 1.2, pullup_off = 0;
    double pulldown_on = 1.2, pulldown_off = 0;
    double bus_delay_ps = 150;           // logic clock-to-output after a clk800 edge
    double bus_edge_ps = 50;
    double clock_edge_ps = 50;
    double source_ohm = 100;
    double predriver_ohm = 50;
    double frame_reset_tck = 16;         // frame_rst pulse, once the shift register has flushed
    double frame_reset_width_tck = 2;
    bool strobe_source = false;          // a CMOS strobe on dqs_in, for a run of the gate alone
    bool gate_train = false;             // holds the gate latch closed: the strobe path stays idle
    bool odt_one = false;                // one-rank termination leg, on in 1D1R only
    bool controller_buses = true;        // false: DRAM, clock and static codes only
    double code_load_tck = 0;            // fine-code queue step after each command, where open_late is not predicted

    static LanePlan from(const Record& record);
};

struct Burst {
    int rank = 0;
    double command_ps = 0;
    double edge0_ps = 0;       // data edge 0 leaves the DRAM
    double open_late_ps = 0;   // predicted from the codes, 0 without codes
    std::array<int, 16> bits{};
    std::vector<std::pair<std::string, int>> codes;  // the codes this read was issued with
};

struct Stimulus {
    std::string spice;
    std::vector<Burst> bursts;
    double end_ps = 0;
    unsigned prbs_state_end = 0;  // PRBS7 state after the last burst, the prbs_state of a run that continues this one
    LanePlan plan;

    Record record() const;
};

// `codes` holds the reference routine's output. An entry read<i>_<name> (for example read3_dqs_code)
// overrides rank<r>_<name> for that read alone, as characterisation runs step codes read by read.
Stimulus make_stimulus(const LanePlan& plan, const Record& codes);

// Delay-line tables: for each code of `codes`, a burst of `edges` edges (rising first) spaced by
// spacing_ps on node `in`, after idle_ps of idle; the code bus code<bits-1>..code0 changes in the idle.
std::string table_stimulus(const Record& plan);
double table_end_ps(const Record& plan);

// Slicer trip points: for each trim code of `codes`, a binary search of `steps` single
// evaluations on the differential input within +-range_mv, printed as "trip_rise CODE MV" and
// "trip_fall CODE MV" (two slicers, searched side by side).
std::string slicer_stimulus(const Record& plan);

// VREF table: an operating point for each of the 64 codes, printed as "vref_ratio CODE VALUE".
std::string vref_stimulus(const Record& plan);

// Standard normal draws from mt19937 by Box-Muller, the same on every library.
class Gauss {
public:
    explicit Gauss(unsigned seed);
    double next();

private:
    std::mt19937 engine_;
    double spare_ = 0;
    bool has_spare_ = false;
};

}  // namespace taprill
