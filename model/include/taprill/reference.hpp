// Reference arithmetic of training: the codes that the logic must reach from the same measurements.
#pragma once

#include <array>
#include <vector>

#include "taprill/record.hpp"

namespace taprill {

// A delay (or level) sampled at some codes, interpolated linearly between them.
struct CodeTable {
    std::vector<double> codes;
    std::vector<double> values;

    double at(double code) const;
    // The fractional code whose value is `value`; the table must rise strictly.
    double code_for(double value) const;
    double first() const { return values.front(); }
    double last() const { return values.back(); }
};

struct RankArrival {
    // Times from the read command (a clk800 rising edge), in ps.
    double preamble_idle_ps = 0;  // edge -2 at the gate input, the burst following an idle bus
    double preamble_alt_ps = 0;   // edge -2 at the gate input, the burst following the other rank's burst
    std::array<double, 16> edge_ps{};    // data edges 0..15 at the gate input
    std::array<double, 16> centre_ps{};  // eye centres of bits 0..15 at the slicer input
    // Pad levels at the bit centres, in V: the lowest 1 and the highest 0.
    double high_v = 0;
    double low_v = 0;
};

struct Characterisation {
    double tck_ps = 1250;
    double vddq = 1.2;
    CodeTable strobe_rise;            // gate input edge to slicer clock edge, rising data edges, by DQS code
    CodeTable strobe_fall;            // the same for falling data edges
    CodeTable strobe_first;           // the first rising edge of a burst, first-edge code 0
    std::vector<double> first_trim_ps;   // delay that the first-edge trim adds, by first-edge code
    CodeTable gate_fine;              // open_early to open_late, by gate fine code
    int gate_n0 = 0;                  // open_early = t_cap + (n0 + rd_phase + coarse) tCK + td
    double gate_td_ps = 0;
    double gate_open_ps = 0;          // open_late to the strobe enable
    double gate_close_ps = 0;         // 9th falling edge at the gate input to the latch's close
    std::vector<double> trip_rise_mv; // slicer trip point by trim code (0..63, sign-magnitude)
    std::vector<double> trip_fall_mv;
    std::vector<double> vref_ratio;   // vref over vddq by code
    std::vector<RankArrival> ranks;

    static Characterisation from(const Record& record);
};

struct Settings {
    int tccd = 8;                 // CAS-to-CAS baseline, tCK
    int guard = 1;                // tCK
    double gate_lead_tck = 0.4;   // gate training places the gate this long before edge -2
    double min_margin_tck = 0.05; // least gate margin at a read switch before the guard is raised
    int guard_raises = 3;
    int coarse_max = 15;
};

struct RankCodes {
    int coarse = 0;
    int gate_code = 0;
    int dqs_code = 0;
    int first_code = 0;
    double position_tck = 0;     // coarse + gate_code / cpt, as gate training places the gate
    double open_late_ps = 0;     // predicted, from the read command, as placed for the switch
    double gate_margin_ps = 0;   // each side of the opening at the tightest read switch
    double sample_error_ps = 0;  // mean of sampling instant minus eye centre, bits 2..15
    double bit0_idle_ps = 0;     // bit 0 sampling instant minus its centre, after idle
    double bit0_alt_ps = 0;      // the same after the other rank
};

struct Codes {
    std::vector<RankCodes> ranks;
    int vref_code = 0;
    double vref_margin_v = 0;
    int trim_rise = 0;
    int trim_fall = 0;
    double trip_rise_at_code_mv = 0;  // residual slicer offsets at the chosen codes
    double trip_fall_at_code_mv = 0;
    int tccd = 0;
    double cpt = 0;        // gate fine codes per tCK
    double delta_tck = 0;  // spread of the first and last rank's positions
    int gap_tck = 0;       // command spacing between reads of different ranks
    int guard_raised = 0;  // tCK added to the guard for the gate margin

    Record record() const;
};

Codes reference_codes(const Characterisation& measured, const Settings& settings);

// Rank-to-rank gap: baseline plus the spread rounded up to whole tCK plus the guard, never
// closer than the same-rank minimum of tccd + 2 (equal ranks would otherwise meet head on).
int rank_gap(double delta_tck, const Settings& settings);

// Sign-magnitude trim code (bit 5 sign) with the trip point nearest zero.
int best_trim(const std::vector<double>& trip_mv);

}  // namespace taprill
