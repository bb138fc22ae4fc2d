#include "taprill/words.hpp"

#include <stdexcept>

namespace taprill {

std::vector<Word> read_words(const WaveTable& table, const WordPins& pins, double threshold)
{
    const auto& clock = table[pins.wclk];
    const auto falls = crossings(clock, threshold, Edge::falling);
    const auto rises = crossings(clock, threshold, Edge::rising);
    std::vector<Word> words;
    for (double fall : falls) {
        double rise = fall;
        for (double t : rises)
            if (t < fall)
                rise = t;
        if (rise == fall)
            continue;  // a wclk already high at the start carries no word
        const double sample = fall - 0.25 * (fall - rise);
        Word word;
        word.time = fall;
        word.rise = rise;
        word.first = table[pins.first].at(sample) > threshold;
        for (int i = 0; i < 4; ++i)
            word.bits[i] = table[pins.q[i]].at(sample) > threshold;
        words.push_back(word);
    }
    return words;
}

BurstCheck check_burst(const std::array<int, 16>& sent, const std::vector<Word>& rise, const std::vector<Word>& fall)
{
    BurstCheck result;
    result.bits = 16;
    for (int side = 0; side < 2; ++side) {
        const auto& words = side == 0 ? rise : fall;
        for (int half = 0; half < 2; ++half) {
            if (static_cast<int>(words.size()) <= half) {
                ++result.missing_words;
                result.errors += 4;
                continue;
            }
            // A word with the wrong first-of-burst flag stops traffic in the logic, so its bits count as lost.
            const auto& word = words[half];
            if (word.first != (half == 0)) {
                ++result.flag_errors;
                result.errors += 4;
                continue;
            }
            for (int i = 0; i < 4; ++i)
                result.errors += word.bits[i] != sent[8 * half + 2 * i + side];
        }
        if (words.size() > 2) {
            result.flag_errors += static_cast<int>(words.size()) - 2;
            result.errors += 4 * (static_cast<int>(words.size()) - 2);
        }
    }
    return result;
}

}  // namespace taprill
