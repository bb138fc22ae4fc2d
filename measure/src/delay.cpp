#include "taprill/delay.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>
#include <sstream>
#include <stdexcept>

namespace taprill {

namespace {

constexpr double ps = 1e-12;

double mean(const std::vector<double>& values, const std::string& what)
{
    if (values.empty())
        throw std::runtime_error(what + ": nothing to average");
    return std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

// The crossing nearest to `at` within half a window either side.
double nearest(const std::vector<double>& times, double at, double window, const std::string& what)
{
    double best = -1, distance = window / 2;
    for (double t : times)
        if (std::fabs(t - at) <= distance) {
            distance = std::fabs(t - at);
            best = t;
        }
    if (best < 0)
        throw std::runtime_error(what + ": no crossing near " + std::to_string(at / ps) + " ps");
    return best;
}

// The first `count` crossings from `from` on; they must exist and alternate from a rising one.
std::vector<double> edges_from(const Waveform& wave, double level, double from, std::size_t count, const std::string& what)
{
    const auto rising = crossings(wave, level, Edge::rising, from);
    const auto both = crossings(wave, level, Edge::both, from);
    if (both.size() < count)
        throw std::runtime_error(what + ": " + std::to_string(both.size()) + " edges, " + std::to_string(count) + " expected");
    std::vector<double> out(both.begin(), both.begin() + count);
    for (std::size_t k = 0; k < count; ++k)
        if (std::binary_search(rising.begin(), rising.end(), out[k]) != (k % 2 == 0))
            throw std::runtime_error(what + ": edge " + std::to_string(k) + " has the wrong direction");
    return out;
}

}  // namespace

Record analyse_line(const std::vector<Record>& slices, const std::string& name, int count)
{
    if (count < 2)
        throw std::runtime_error(name + ": a line needs at least two codes");
    std::vector<double> rise(count), fall(count);
    std::vector<int> seen(count, 0);
    for (const auto& slice : slices) {
        const auto codes = slice.numbers(name + "_code");
        const auto up = slice.numbers(name + "_rise_ps", codes.size());
        const auto down = slice.numbers(name + "_fall_ps", codes.size());
        for (std::size_t i = 0; i < codes.size(); ++i) {
            const int code = static_cast<int>(codes[i]);
            if (code != codes[i] || code < 0 || code >= count)
                throw std::runtime_error(slice.origin() + ": code " + std::to_string(codes[i]) + " is not a code of " + name);
            if (seen[code]++)
                throw std::runtime_error(name + ": code " + std::to_string(code) + " is given twice");
            rise[code] = up[i];
            fall[code] = down[i];
        }
    }
    for (int code = 0; code < count; ++code)
        if (!seen[code])
            throw std::runtime_error(name + ": code " + std::to_string(code) + " is missing");

    double step = 0;
    int reversals = 0;
    for (int code = 1; code < count; ++code) {
        const double up = rise[code] - rise[code - 1], down = fall[code] - fall[code - 1];
        if (up <= 0 || down <= 0)
            ++reversals;
        step = std::max({step, up, down});
    }
    Record out;
    out.set(name + "_range_ns", std::min(rise.back() - rise.front(), fall.back() - fall.front()) * 1e-3);
    out.set(name + "_step_ps", step);
    out.set(name + "_reversals", reversals);
    out.set(name + "_code0_ps", 0.5 * (rise.front() + fall.front()));
    out.set(name + "_full_ps", 0.5 * (rise.back() + fall.back()));
    return out;
}

Record analyse_latency(const WaveTable& waves, const Record& sent)
{
    const double ui = sent.number("tck_ps") * ps / 2, half = sent.number("vdd") / 2;
    const int bursts = static_cast<int>(sent.number("bursts"));
    if (bursts < 1)
        throw std::runtime_error(sent.origin() + ": no bursts");
    const auto pad = difference(waves["dqs_t"], waves["dqs_c"]);
    const auto diff = difference(waves["ctle_p"], waves["ctle_n"]);
    const auto& dq = waves["dq"];
    const auto& vref = waves["vref"];
    const auto rise_clock = crossings(waves["clk"], half, Edge::rising);
    const auto fall_clock = crossings(waves["clkb"], half, Edge::rising);

    Record out;
    for (int i = 0; i < bursts; ++i) {
        const std::string prefix = "burst" + std::to_string(i) + "_";
        const double edge0 = sent.number(prefix + "edge0_ps") * ps;
        const int code = static_cast<int>(sent.number(prefix + "dqs_code"));
        const std::string what = "burst " + std::to_string(i);

        // The gate passes 18 edges a burst, edge -2 first, and the previous burst has left the
        // line long before, so the burst's clock edges are the first 9 of each phase after the
        // preamble edge leaves the DRAM. Data edge j raises rise clock edge (j + 2) / 2 for even j
        // and fall clock edge (j + 1) / 2 for odd j.
        const double preamble = edge0 - 2 * ui;
        const double next = i + 1 < bursts ? sent.number("burst" + std::to_string(i + 1) + "_edge0_ps") * ps - 2 * ui : 1e300;
        std::vector<std::vector<double>> phases;
        for (const auto& [clock, name] : {std::pair{&rise_clock, "clk"}, std::pair{&fall_clock, "clkb"}}) {
            std::vector<double> mine;
            for (double t : *clock)
                if (t > preamble && mine.size() < 9)
                    mine.push_back(t);
            if (mine.size() < 9)
                throw std::runtime_error(what + ": fewer than 9 edges on a slicer clock (" + std::to_string(mine.size()) + " rising on " + name +
                                         " after the preamble)");
            if (mine.back() > next)
                throw std::runtime_error(what + ": its slicer clock edges run into the next burst, was the gate open?");
            for (std::size_t k = 1; k < mine.size(); ++k)
                if (mine[k] - mine[k - 1] < 1.5 * ui || mine[k] - mine[k - 1] > 2.5 * ui)
                    throw std::runtime_error(what + ": the slicer clock skipped or added an edge");
            phases.push_back(mine);
        }
        const auto pad_edges = crossings(pad, 0, Edge::both, edge0 - 0.5 * ui, edge0 + 14 * ui);
        std::vector<double> latency;
        for (int j = 0; j < 14; ++j) {
            const double at = nearest(pad_edges, edge0 + j * ui, ui, what + ", DQS pad edge " + std::to_string(j));
            const double clock = j % 2 == 0 ? phases[0][(j + 2) / 2] : phases[1][(j + 1) / 2];
            latency.push_back(clock - at);
        }

        // DQ path: every CTLE output crossing inside the burst against the pad crossing before it
        std::vector<double> path;
        const double level = vref.at(edge0);
        const auto pad_side = crossings(dq, level, Edge::both, edge0 - 0.5 * ui, edge0 + 15.5 * ui);
        for (double t : crossings(diff, 0, Edge::both, edge0 + 0.25 * ui, edge0 + 15.5 * ui)) {
            double found = -1;
            for (double p : pad_side)
                if (p <= t && t - p < 0.4 * ui)
                    found = p;
            if (found >= 0)
                path.push_back(t - found);
        }
        if (path.size() < 4)
            throw std::runtime_error(what + ": fewer than 4 DQ transitions reach the CTLE output");
        const double dq_path = mean(path, what + " DQ path");
        const std::string key = "code" + std::to_string(code);
        if (out.has("latency_" + key + "_ui"))
            throw std::runtime_error(what + ": DQS code " + std::to_string(code) + " is measured twice");
        out.set("latency_" + key + "_ui", (mean(latency, what) - dq_path) / ui);
        out.set("dq_path_" + key + "_ps", dq_path / ps);
    }
    return out;
}

Record analyse_burst(const WaveTable& waves, const Record& plan)
{
    const double half = plan.number("vdd") / 2, spacing = plan.number("spacing_ps") * ps;
    const auto& input = waves["in"];
    const auto& output = waves["out"];

    // first edge after idle against the 8th edge of the same burst
    const double burst = plan.number("burst_ps") * ps;
    const auto in = edges_from(input, half, burst - spacing / 2, 18, "burst input");
    const auto out_edges = edges_from(output, half, in[0], 18, "burst output");
    Record out;
    out.set("first_edge_ps", ((out_edges[0] - in[0]) - (out_edges[7] - in[7])) / ps);

    // three single pulses: old code, code switched while the pulse is in the line, new code
    const auto singles = plan.numbers("single_ps", 3);
    std::vector<double> rise, fall;
    for (double start : singles) {
        const auto pulse = edges_from(input, half, start * ps - spacing / 2, 2, "single input");
        const auto delayed = edges_from(output, half, pulse[0], 2, "single output");
        rise.push_back(delayed[0] - pulse[0]);
        fall.push_back(delayed[1] - pulse[1]);
    }
    const double shift_rise = rise[1] - rise[0], shift_fall = fall[1] - fall[0];
    out.set("switch_shift_ps", (std::fabs(shift_rise) >= std::fabs(shift_fall) ? shift_rise : shift_fall) / ps);
    out.set("old_code_ps", 0.5 * (rise[0] + fall[0]) / ps);
    out.set("new_code_ps", 0.5 * (rise[2] + fall[2]) / ps);

    // supply power over whole strobe periods inside the burst
    const double from = plan.number("power_from_ps") * ps, to = plan.number("power_to_ps") * ps;
    out.set("power_mw", integral(waves["idd"], from, to) / (to - from) * plan.number("vdd") * 1e3);
    return out;
}

}  // namespace taprill
