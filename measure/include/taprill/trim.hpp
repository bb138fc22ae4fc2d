// Slicer offset trim by the calibration logic's rule, on trip points found by bisection.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "taprill/record.hpp"

namespace taprill {

// Trip points of one slicer in mV (the differential input above which it decides 1), by trim
// code n = 32 * trim5 + magnitude. trim5 = 0 lowers the threshold, trim5 = 1 raises it.
using TripTable = std::map<int, double>;

struct Trim {
    int code = 0;
    bool beyond_range = false;   // still on the side of code 0 at full magnitude
    double residual_mv = 0;      // trip point at the final code
    double reach_up_mv = 0;      // trip(63) - trip(0)
    double reach_down_mv = 0;    // trip(0) - trip(31)
    int interpolated = 0;        // codes the rule read between simulated ones
};

// Trip point at any code, linear in magnitude between the codes of the table; code 0 is
// the zero magnitude of both signs.
double trip_at(const TripTable& table, int code);

// Majority decision at zero input, sign from the code-0 decision, successive approximation
// on the magnitude keeping a bit while the decision stays that of code 0.
Trim apply_trim_rule(const TripTable& table);

// Lines "trip_rise CODE MV" and "trip_fall CODE MV" of the slicer bench's log; a line starting
// with "error" fails it. Prints
// offset_mv (the larger residual of the two slicers) and trim_range_mv (the smaller reach).
Record analyse_trim(const std::string& log, const std::string& origin);

// A log with every code: the largest error of trip_at() on the codes of `sparse` against the
// simulated codes, and the rule's result on the sparse and the whole table, slicer by slicer.
Record check_interpolation(const std::string& log, const std::string& origin, const std::vector<int>& sparse);

}  // namespace taprill
