#include <cmath>
#include <vector>

#include "check.hpp"
#include "taprill/pulse.hpp"

using taprill::PulseFitPlan;
using taprill::SentBurst;
using taprill::Waveform;

namespace {

constexpr double ui = 625;

// a drop one UI wide with 300 ps edges with a slow tail, starting `delay` after the DRAM edge
double response(double t, double height, double delay, double tail)
{
    const double x = t - delay;
    if (x <= 0)
        return 0;
    const double rise = 0.5 * (1 - std::cos(M_PI * std::min(x, 300.0) / 300.0));
    const double fall = x > ui ? 0.5 * (1 + std::cos(M_PI * std::min(x - ui, 300.0) / 300.0)) : 1.0;
    return height * rise * fall + tail * (1 - std::exp(-x / 200)) * std::exp(-std::max(0.0, x - ui) / 400);
}

std::vector<SentBurst> bursts(int groups)
{
    std::vector<SentBurst> out;
    unsigned state = 0x7f;
    for (int i = 0; i < 8; ++i) {
        SentBurst burst;
        burst.group = i % groups;
        burst.edge0_ps = 5000 + i * 10 * 1250 + (burst.group ? 480 : 0);
        for (auto& bit : burst.bits) {
            bit = ((state >> 6) ^ (state >> 5)) & 1;
            state = ((state << 1) | bit) & 0x7f;
        }
        out.push_back(burst);
    }
    return out;
}

struct Shape {
    double height, delay, tail;
};

Waveform waves(const std::vector<SentBurst>& sent, const std::vector<Shape>& shapes, double one)
{
    Waveform wave{"diff", {}, {}};
    for (double t = 0; t <= 120000; t += 5) {
        double v = one;
        for (const auto& burst : sent)
            for (int k = 0; k < 16; ++k)
                if (!burst.bits[k])
                    v -= response(t - burst.edge0_ps - k * ui, shapes[burst.group].height, shapes[burst.group].delay, shapes[burst.group].tail);
        wave.time.push_back(t * 1e-12);
        wave.value.push_back(v);
    }
    return wave;
}

PulseFitPlan plan()
{
    PulseFitPlan p;
    p.from_ps = 2000;
    p.to_ps = 115000;
    return p;
}

double tap_time(const taprill::PulseFit& fit, int group, int i)
{
    return fit.start_ps[group] + i * plan().step_ps;
}

}  // namespace

TEST_CASE("a known response comes back from its own signal")
{
    const auto sent = bursts(1);
    const auto fit = taprill::fit_pulses(waves(sent, {{0.3, 400, 0.02}}, 0.2), sent, 1, plan());
    CHECK_NEAR(fit.one, 0.2, 1e-4);
    for (int i = 0; i < 128; ++i)
        CHECK_NEAR(fit.taps[0][i], response(tap_time(fit, 0, i), 0.3, 400, 0.02), 0.01);
    // onset 400 ps after the edge, kept from two taps before the 5% point
    CHECK(fit.start_ps[0] > 300 && fit.start_ps[0] < 420);
}

TEST_CASE("two stubs fitted together keep their own responses, either order")
{
    const auto sent = bursts(2);
    for (const auto& shapes : {std::vector<Shape>{{0.3, 300, 0.02}, {0.2, 700, 0.04}}, std::vector<Shape>{{0.2, 700, 0.04}, {0.3, 300, 0.02}}}) {
        const auto fit = taprill::fit_pulses(waves(sent, shapes, 0.25), sent, 2, plan());
        for (int g = 0; g < 2; ++g) {
            double peak = 0, want = 0;
            for (int i = 0; i < 128; ++i) {
                const double expected = response(tap_time(fit, g, i), shapes[g].height, shapes[g].delay, shapes[g].tail);
                CHECK_NEAR(fit.taps[g][i], expected, 0.01);
                peak = std::max(peak, fit.taps[g][i]);
                want = std::max(want, expected);
            }
            CHECK_NEAR(peak, want, 0.01);
            CHECK_NEAR(fit.start_ps[g], shapes[g].delay - 40, 45);
        }
    }
}

TEST_CASE("waves that do not follow the bits sent are refused")
{
    auto sent = bursts(1);
    const auto wave = waves(sent, {{0.3, 400, 0.02}}, 0.2);
    for (auto& burst : sent)
        for (auto& bit : burst.bits)
            bit = 1 - bit;
    CHECK_THROWS(taprill::fit_pulses(wave, sent, 1, plan()), "do not follow the bits sent");
    CHECK_THROWS(taprill::fit_pulses(wave, {}, 1, plan()), "needs bursts");
    CHECK_THROWS(taprill::WaveTable::parse("time dq\n1e-9 0.5\n2e-9 oops\n", "garbled"), "not a number");
}

TEST_MAIN()
