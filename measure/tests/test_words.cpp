#include <array>
#include <sstream>
#include <string>

#include "check.hpp"
#include "taprill/words.hpp"

using taprill::WaveTable;

namespace {

// Two words: wclk pulses at 2 ns and 7 ns, q0..q3 = 1 0 1 1 (first) then 0 0 1 0.
std::string demux()
{
    std::ostringstream text;
    text << " time v(wclk) v(first) v(q0) v(q1) v(q2) v(q3)\n";
    const double points[][7] = {
        {0, 0, 0, 0, 0, 0, 0},           {1.9e-9, 0, 0, 0, 0, 0, 0},     {2.0e-9, 1.2, 1.2, 1.2, 0, 1.2, 1.2},
        {2.3e-9, 1.2, 1.2, 1.2, 0, 1.2, 1.2}, {2.4e-9, 0, 1.2, 1.2, 0, 1.2, 1.2}, {6.9e-9, 0, 1.2, 1.2, 0, 1.2, 1.2},
        {7.0e-9, 1.2, 0, 0, 0, 1.2, 0},  {7.3e-9, 1.2, 0, 0, 0, 1.2, 0},  {7.4e-9, 0, 0, 0, 0, 1.2, 0},
        {9e-9, 0, 0, 0, 0, 1.2, 0}};
    for (const auto& row : points) {
        for (double value : row)
            text << ' ' << value;
        text << '\n';
    }
    return text.str();
}

const taprill::WordPins pins{"v(wclk)", "v(first)", {"v(q0)", "v(q1)", "v(q2)", "v(q3)"}};

}  // namespace

TEST_CASE("words are read at the falling edge of wclk, q0 first")
{
    const auto words = taprill::read_words(WaveTable::parse(demux(), "demux"), pins, 0.6);
    CHECK(words.size() == 2);
    CHECK(words[0].first == 1 && words[1].first == 0);
    CHECK((words[0].bits == std::array<int, 4>{1, 0, 1, 1}));
    CHECK((words[1].bits == std::array<int, 4>{0, 0, 1, 0}));
    CHECK_NEAR(words[0].time, 2.35e-9, 1e-12);
    CHECK_NEAR(words[0].rise, 1.95e-9, 1e-12);
    CHECK_NEAR(words[1].rise, 6.95e-9, 1e-12);
}

TEST_CASE("burst check places rise and fall bits")
{
    taprill::Word rise1{0, 1, {1, 0, 1, 1}}, rise2{0, 0, {0, 0, 1, 0}};
    taprill::Word fall1{0, 1, {0, 1, 1, 0}}, fall2{0, 0, {1, 1, 0, 0}};
    // bits 0..15 interleaved: rise words on even bits, fall words on odd bits
    std::array<int, 16> sent{1, 0, 0, 1, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0};
    auto result = taprill::check_burst(sent, {rise1, rise2}, {fall1, fall2});
    CHECK(result.bits == 16 && result.errors == 0);
    // rise and fall swapped is caught
    result = taprill::check_burst(sent, {fall1, fall2}, {rise1, rise2});
    CHECK(result.errors > 0);
    // one flipped bit, in the last position of the fall side
    sent[15] = 1;
    CHECK(taprill::check_burst(sent, {rise1, rise2}, {fall1, fall2}).errors == 1);
    sent[15] = 0;
    // a lost word and a word with the wrong flag both cost their four bits
    result = taprill::check_burst(sent, {rise1}, {fall2, fall1});
    CHECK(result.missing_words == 1 && result.flag_errors == 2 && result.errors == 12);
}

TEST_MAIN()
