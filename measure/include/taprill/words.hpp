// Words leaving the demuxes, and their comparison with the bits sent.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "taprill/waveform.hpp"

namespace taprill {

struct Word {
    double time = 0;              // falling edge of wclk, where the logic writes it
    int first = 0;
    std::array<int, 4> bits{};    // bits[0] from q0, the oldest decision
    double rise = 0;              // rising edge of wclk, where demux4 loads it
};

struct WordPins {
    std::string wclk, first;
    std::array<std::string, 4> q;  // q0 .. q3
};

// One word for each falling edge of wclk; levels read a quarter of the way back to its rising edge.
std::vector<Word> read_words(const WaveTable& table, const WordPins& pins, double threshold);

struct BurstCheck {
    int bits = 0;
    int errors = 0;
    int missing_words = 0;
    int flag_errors = 0;
};

// A burst of 16 bits against the words of the rise and fall demux that belong to it:
// rise words carry bits 0 2 4 6 and 8 10 12 14, fall words 1 3 5 7 and 9 11 13 15.
BurstCheck check_burst(const std::array<int, 16>& sent, const std::vector<Word>& rise, const std::vector<Word>& fall);

}  // namespace taprill
