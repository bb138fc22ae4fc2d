#include <cmath>
#include <iomanip>
#include <sstream>
#include <vector>

#include "check.hpp"
#include "taprill/pulse.hpp"
#include "taprill/record.hpp"
#include "taprill/waveform.hpp"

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

TEST_CASE("front-end run to model keys: responses by stub, gain, DRAM edges")
{
    const auto sent = bursts(2);
    const std::vector<Shape> shapes{{0.3, 300, 0.02}, {0.2, 700, 0.04}};
    const auto slicer = waves(sent, shapes, 0.25);
    // the pad swings twice as far, so the CTLE's DC gain is 0.5
    const auto pad = waves(sent, {{0.6, 300, 0.04}, {0.4, 700, 0.08}}, 1.2);
    std::ostringstream text;
    text << std::setprecision(12) << "time dq ctle_p ctle_n vref\n";
    for (std::size_t i = 0; i < slicer.time.size(); i += 2) {
        // VREF ripples by 40 mV either side of 0.95 V with a 2 ns period
        const double ripple = std::fmod(slicer.time[i], 2e-9) < 1e-9 ? 0.04 : -0.04;
        text << slicer.time[i] << ' ' << pad.value[i] << ' ' << 0.9 + slicer.value[i] / 2 << ' ' << 0.9 - slicer.value[i] / 2 << ' '
             << 0.95 + ripple << '\n';
    }
    const std::string table = text.str();
    std::string record = "tck_ps = 1250\ncl_tck = 8\nbursts = " + std::to_string(sent.size()) + "\n";
    for (std::size_t i = 0; i < sent.size(); ++i) {
        const std::string prefix = "burst" + std::to_string(i) + "_";
        record += prefix + "rank = " + std::to_string(sent[i].group) + "\n" + prefix + "edge0_ps = " + std::to_string(sent[i].edge0_ps) + "\n";
        record += prefix + "command_ps = " + std::to_string(sent[i].edge0_ps - 11250) + "\n" + prefix + "bits =";
        for (int bit : sent[i].bits)
            record += " " + std::to_string(bit);
        record += "\n";
    }
    const auto keys = taprill::analyse_pulse(taprill::WaveTable::parse(table, "front"), taprill::Record::parse(record, "sent"), "two_dimm");
    CHECK_NEAR(keys.number("ctle_gain"), 0.5, 0.02);
    CHECK_NEAR(keys.number("pulse_two_dimm_one_mv"), 250, 2);
    CHECK_NEAR(keys.number("pulse_vref_v"), 0.95, 0.003);
    CHECK_NEAR(keys.number("rank1_dram_edge0_ps"), 11250, 1e-6);
    CHECK(keys.numbers("pulse_two_dimm_far_mv").size() == 128);
    CHECK(keys.number("pulse_two_dimm_far_start_ps") > keys.number("pulse_two_dimm_near_start_ps") + 300);
    const auto one = taprill::analyse_pulse(taprill::WaveTable::parse(table, "front"), taprill::Record::parse(record, "sent"), "one_dimm");
    CHECK(one.has("pulse_one_dimm_vref_v") && !one.has("ctle_gain"));
    CHECK_THROWS(taprill::analyse_pulse(taprill::WaveTable::parse(table, "front"), taprill::Record::parse(record, "sent"), "three_dimm"), "channel must be");
    std::string no_vref = "time dq ctle_p ctle_n\n0 1 1 1\n1e-6 1 1 1\n";
    CHECK_THROWS(taprill::analyse_pulse(taprill::WaveTable::parse(no_vref, "front"), taprill::Record::parse(record, "sent"), "two_dimm"), "no vector");
}

TEST_MAIN()
