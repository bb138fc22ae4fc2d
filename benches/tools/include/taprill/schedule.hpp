// Read commands in whole tCK, and the rd_start/rd_phase form in which the logic issues them.
#pragma once

#include <vector>

namespace taprill {

struct Read {
    int rank = 0;
    int command_tck = 0;  // read command, in clk800 cycles from time zero

    // The 200 MHz cycle that carries rd_start, and the clk800 cycle inside it.
    int cycle_tck() const { return command_tck - phase(); }
    int phase() const { return command_tck % 4; }
};

// Reads alternating over the given ranks, spaced by gap_tck.
std::vector<Read> alternating(int reads, const std::vector<int>& ranks, int start_tck, int gap_tck);

}  // namespace taprill
