#include <cmath>
#include <sstream>
#include <string>

#include "check.hpp"
#include "taprill/waveform.hpp"

using taprill::Edge;
using taprill::WaveTable;

namespace {

// A 1 GHz triangle between 0 and 1 V, rising first, and a constant 2 mA.
std::string triangle()
{
    std::ostringstream text;
    text << " time v(a) i(vdd)\n";
    for (int i = 0; i <= 40; ++i) {
        const double t = i * 0.1e-9;
        const double phase = std::fmod(t / 1e-9, 1.0);
        const double v = phase < 0.5 ? 2 * phase : 2 - 2 * phase;
        text << ' ' << t << ' ' << v << ' ' << 2e-3 << '\n';
    }
    return text.str();
}

}  // namespace

TEST_CASE("crossings keep rising and falling apart")
{
    const auto table = WaveTable::parse(triangle(), "triangle");
    const auto& wave = table["v(a)"];
    const auto up = taprill::crossings(wave, 0.25, Edge::rising);
    const auto down = taprill::crossings(wave, 0.25, Edge::falling);
    CHECK(up.size() == 4 && down.size() == 4);
    CHECK_NEAR(up[0], 0.125e-9, 1e-15);
    CHECK_NEAR(down[0], 0.875e-9, 1e-15);
    CHECK_NEAR(up[1], 1.125e-9, 1e-15);
    CHECK(taprill::crossings(wave, 0.25, Edge::both).size() == 8);
    CHECK(taprill::crossings(wave, 0.25, Edge::rising, 1e-9, 2.5e-9).size() == 2);
}

TEST_CASE("interpolation and integral")
{
    const auto table = WaveTable::parse(triangle(), "triangle");
    CHECK_NEAR(table["v(a)"].at(0.25e-9), 0.5, 1e-12);
    // 2 mA for 3 ns is 6 pC, and a half window half of it
    CHECK_NEAR(taprill::integral(table["i(vdd)"], 0.5e-9, 3.5e-9), 6e-12, 1e-18);
    CHECK_NEAR(taprill::integral(table["i(vdd)"], 0.5e-9, 2e-9), 3e-12, 1e-18);
    // the triangle's mean is half a volt
    CHECK_NEAR(taprill::integral(table["v(a)"], 0, 2e-9), 1e-9, 1e-15);
    CHECK_THROWS(taprill::integral(table["v(a)"], 0, 9e-9), "outside");
    const auto zero = taprill::difference(table["v(a)"], table["v(a)"]);
    CHECK_NEAR(zero.at(1.3e-9), 0, 1e-15);
}

TEST_CASE("missing or garbled files fail with a clear message")
{
    CHECK_THROWS(WaveTable::read("/nonexistent/lane.txt"), "cannot open");
    CHECK_THROWS(WaveTable::parse("", "empty"), "empty");
    CHECK_THROWS(WaveTable::parse(" v(a) v(b)\n 1 2\n", "noscale"), "must name the scale");
    CHECK_THROWS(WaveTable::parse(" time v(a)\n 0 1\n 1e-9 x\n", "garbled"), "garbled:3");
    CHECK_THROWS(WaveTable::parse(" time v(a)\n 0 1\n 1e-9\n", "short"), "columns");
    CHECK_THROWS(WaveTable::parse(" time v(a)\n 0 1\n 1e-9 1\n 0 2\n 1e-9 2\n", "twice"), "runs backwards");
    const auto table = WaveTable::parse(triangle(), "triangle");
    CHECK_THROWS(table["v(b)"], "no vector v(b)");
}

TEST_MAIN()
