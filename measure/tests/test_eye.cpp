#include <cmath>
#include <utility>
#include <vector>

#include "check.hpp"
#include "taprill/eye.hpp"

using taprill::EyeBit;
using taprill::Waveform;

namespace {

constexpr double ui = 625e-12;

// NRZ of +-amplitude around centre, each transition a ramp over the first `rise` of the bit.
Waveform nrz(const std::vector<int>& bits, double amplitude, double centre, double rise, double start)
{
    Waveform wave{"v(out)", {}, {}};
    double level = bits.front() ? amplitude : -amplitude;
    wave.time.push_back(0);
    wave.value.push_back(centre + level);
    for (std::size_t k = 0; k < bits.size(); ++k) {
        const double target = bits[k] ? amplitude : -amplitude;
        const double t = start + k * ui;
        wave.time.push_back(t);
        wave.value.push_back(centre + level);
        wave.time.push_back(t + rise);
        wave.value.push_back(centre + target);
        level = target;
    }
    wave.time.push_back(start + (bits.size() + 1) * ui);
    wave.value.push_back(centre + level);
    return wave;
}

const std::vector<int> pattern{1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0};

std::vector<EyeBit> grid(double start)
{
    std::vector<EyeBit> bits;
    for (std::size_t k = 1; k < pattern.size(); ++k)
        bits.push_back({start + k * ui, pattern[k]});
    return bits;
}

}  // namespace

TEST_CASE("eye of a clean NRZ: full height, width less half the ramp")
{
    const double start = 1e-9;
    const auto wave = nrz(pattern, 0.1, 0.0, 0.2 * ui, start);
    const auto eye = taprill::eye_opening(wave, grid(start), ui);
    CHECK_NEAR(eye.height, 0.2, 1e-9);
    // open where the ramp has passed its middle: 0.9 UI, within one phase step
    CHECK_NEAR(eye.width_ui, 0.9, 1.0 / 64);
    CHECK_NEAR(eye.centre, 0.0, 1e-9);
}

TEST_CASE("eye edges from the bit boundary, each on its own side")
{
    const double start = 1e-9;
    const auto wave = nrz(pattern, 0.1, 0.0, 0.2 * ui, start);
    const auto early = taprill::eye_opening(wave, grid(start), ui);
    CHECK_NEAR(early.left_ui, 0.1, 1.0 / 64);
    CHECK_NEAR(early.right_ui, 1.0, 1e-9);

    // the grid placed 0.2 UI late: the transitions come at the end of each bit
    const auto late = taprill::eye_opening(wave, grid(start + 0.2 * ui), ui);
    CHECK_NEAR(late.left_ui, 0.0, 1e-9);
    CHECK_NEAR(late.right_ui, 0.9, 1.0 / 64);
    CHECK_NEAR(late.width_ui, late.right_ui - late.left_ui, 1e-9);
}

TEST_CASE("eye centre keeps its sign and height scales")
{
    const double start = 1e-9;
    const auto high = taprill::eye_opening(nrz(pattern, 0.05, 0.03, 0.2 * ui, start), grid(start), ui);
    const auto low = taprill::eye_opening(nrz(pattern, 0.05, -0.03, 0.2 * ui, start), grid(start), ui);
    CHECK_NEAR(high.centre, 0.03, 1e-9);
    CHECK_NEAR(low.centre, -0.03, 1e-9);
    CHECK_NEAR(high.height, 0.1, 1e-9);
}

TEST_CASE("a closed eye has no width")
{
    const double start = 1e-9;
    auto wave = nrz(pattern, 0.1, 0.0, 0.2 * ui, start);
    auto bits = grid(start);
    // a 1 and a 0 swapped: a flat +0.1 V is taken for a 0, so no phase opens above -0.1 V
    bits[2].value = 1 - bits[2].value;
    bits[3].value = 1 - bits[3].value;
    const auto eye = taprill::eye_opening(wave, bits, ui);
    CHECK(eye.height < -0.09);
    CHECK(eye.width_ui == 0);
}

TEST_CASE("grid fit finds the boundary nearest the guess")
{
    std::vector<double> crossings;
    const double t0 = 2e-9 + 0.1e-12;
    for (int k : {1, 2, 4, 7, 9})
        crossings.push_back(t0 + k * ui + ((k % 2) ? 3e-12 : -3e-12));
    CHECK_NEAR(taprill::fit_grid(crossings, t0 + 0.3 * ui, ui), t0 + 0.6e-12, 0.05e-12);
    CHECK_NEAR(taprill::fit_grid(crossings, t0 - 0.3 * ui, ui), t0 + 0.6e-12, 0.05e-12);
    CHECK_THROWS(taprill::fit_grid({}, 0, ui), "no crossings");
}

TEST_CASE("an eye needs ones and zeros")
{
    const auto wave = nrz(pattern, 0.1, 0.0, 0.2 * ui, 1e-9);
    CHECK_THROWS(taprill::eye_opening(wave, {{1.7e-9, 1}, {2.4e-9, 1}}, ui), "both ones and zeros");
    CHECK_THROWS(taprill::eye_opening(wave, {{1e-6, 1}, {2e-6, 0}}, ui), "outside");
}

TEST_CASE("eye over two runs: the worst 1 from one, the worst 0 from the other, in either order")
{
    const double start = 1e-9;
    const auto high = nrz(pattern, 0.1, 0.03, 0.2 * ui, start);
    const auto low = nrz(pattern, 0.1, -0.03, 0.2 * ui, start);
    for (const auto& [first, second] : {std::pair{&high, &low}, std::pair{&low, &high}}) {
        const auto eye = taprill::eye_opening({{*first, grid(start)}, {*second, grid(start)}}, ui);
        // ones as low as 0.07 V, zeros as high as -0.07 V, where each run alone opens 0.2 V
        CHECK_NEAR(eye.height, 0.14, 1e-9);
        CHECK_NEAR(eye.centre, 0.0, 1e-9);
    }
    CHECK_NEAR(taprill::eye_opening({{high, grid(start)}}, ui).height, 0.2, 1e-9);
    CHECK_NEAR(taprill::eye_opening({{low, grid(start)}}, ui).centre, -0.03, 1e-9);
}

TEST_CASE("eye over two runs: open only where both are open")
{
    const double start = 1e-9;
    const auto wave = nrz(pattern, 0.1, 0.0, 0.2 * ui, start);
    const taprill::EyeGroup early{wave, grid(start)}, late{wave, grid(start + 0.2 * ui)};
    for (const auto& groups : {std::vector<taprill::EyeGroup>{early, late}, std::vector<taprill::EyeGroup>{late, early}}) {
        const auto eye = taprill::eye_opening(groups, ui);
        // the early grid closes below 0.1 UI, the late one above 0.9 UI
        CHECK_NEAR(eye.left_ui, 0.1, 1.0 / 64);
        CHECK_NEAR(eye.right_ui, 0.9, 1.0 / 64);
        CHECK_NEAR(eye.width_ui, 0.8, 2.0 / 64);
        CHECK_NEAR(eye.height, 0.2, 1e-9);
    }
}

TEST_CASE("eye over runs: none, or no zeros in any, fails")
{
    const auto wave = nrz(pattern, 0.1, 0.0, 0.2 * ui, 1e-9);
    CHECK_THROWS(taprill::eye_opening(std::vector<taprill::EyeGroup>{}, ui), "at least one");
    CHECK_THROWS(taprill::eye_opening({{wave, {{1.7e-9, 1}}}, {wave, {{2.4e-9, 1}}}}, ui), "both ones and zeros");
    CHECK_NEAR(taprill::eye_opening({{wave, {{2.25e-9, 1}}}, {wave, {{3.5e-9, 0}}}}, ui).height, 0.2, 1e-9);
}

TEST_MAIN()
