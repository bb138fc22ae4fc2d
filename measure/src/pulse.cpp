#include "taprill/pulse.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

namespace taprill {

namespace {

constexpr double ps = 1e-12;

// Symmetric positive definite solve by Cholesky; a tiny ridge keeps taps that nothing
// excites at zero rather than undefined.
std::vector<double> solve(std::vector<double> a, std::vector<double> b, std::size_t n)
{
    double trace = 0;
    for (std::size_t i = 0; i < n; ++i)
        trace += a[i * n + i];
    const double ridge = 1e-9 * trace / n;
    for (std::size_t i = 0; i < n; ++i)
        a[i * n + i] += ridge;
    for (std::size_t j = 0; j < n; ++j) {
        double d = a[j * n + j];
        for (std::size_t k = 0; k < j; ++k)
            d -= a[j * n + k] * a[j * n + k];
        if (!(d > 0))
            throw std::runtime_error("the pulse fit is singular");
        d = std::sqrt(d);
        a[j * n + j] = d;
        for (std::size_t i = j + 1; i < n; ++i) {
            double s = a[i * n + j];
            for (std::size_t k = 0; k < j; ++k)
                s -= a[i * n + k] * a[j * n + k];
            a[i * n + j] = s / d;
        }
    }
    for (std::size_t i = 0; i < n; ++i) {
        double s = b[i];
        for (std::size_t k = 0; k < i; ++k)
            s -= a[i * n + k] * b[k];
        b[i] = s / a[i * n + i];
    }
    for (std::size_t i = n; i-- > 0;) {
        double s = b[i];
        for (std::size_t k = i + 1; k < n; ++k)
            s -= a[k * n + i] * b[k];
        b[i] = s / a[i * n + i];
    }
    return b;
}

}  // namespace

PulseFit fit_pulses(const Waveform& wave, const std::vector<SentBurst>& bursts, int groups, const PulseFitPlan& plan)
{
    if (groups < 1 || bursts.empty() || plan.fit_taps < plan.keep_taps || plan.keep_taps < 2 || !(plan.to_ps > plan.from_ps))
        throw std::invalid_argument("a pulse fit needs bursts, groups, a window and more fitted taps than kept");
    const std::size_t taps = static_cast<std::size_t>(plan.fit_taps);
    const std::size_t n = 1 + groups * taps;
    std::vector<double> normal(n * n, 0.0), right(n, 0.0);
    std::vector<std::pair<std::size_t, double>> row;
    std::vector<double> times, values;

    for (double t = plan.from_ps; t <= plan.to_ps; t += plan.sample_ps) {
        const double v = wave.at(t * ps);
        row.clear();
        row.push_back({0, 1.0});
        for (const auto& burst : bursts) {
            if (burst.group < 0 || burst.group >= groups)
                throw std::invalid_argument("a burst names a group outside the fit");
            for (int k = 0; k < 16; ++k) {
                if (burst.bits[k])
                    continue;
                const double x = (t - burst.edge0_ps - k * plan.ui_ps) / plan.step_ps;
                if (x < 0 || x >= taps - 1)
                    continue;
                const auto i = static_cast<std::size_t>(x);
                const double share = x - i;
                const std::size_t base = 1 + burst.group * taps;
                row.push_back({base + i, -(1 - share)});
                row.push_back({base + i + 1, -share});
            }
        }
        for (const auto& [i, a] : row) {
            right[i] += a * v;
            for (const auto& [j, b] : row)
                normal[i * n + j] += a * b;
        }
        times.push_back(t);
        values.push_back(v);
    }
    const auto x = solve(normal, right, n);

    // residual over the same samples
    double sum = 0;
    for (std::size_t s = 0; s < times.size(); ++s) {
        double model = x[0];
        for (const auto& burst : bursts)
            for (int k = 0; k < 16; ++k) {
                if (burst.bits[k])
                    continue;
                const double position = (times[s] - burst.edge0_ps - k * plan.ui_ps) / plan.step_ps;
                if (position < 0 || position >= taps - 1)
                    continue;
                const auto i = static_cast<std::size_t>(position);
                const double share = position - i;
                const std::size_t base = 1 + burst.group * taps;
                model -= (1 - share) * x[base + i] + share * x[base + i + 1];
            }
        sum += (values[s] - model) * (values[s] - model);
    }

    PulseFit fit;
    fit.one = x[0];
    fit.residual_rms = std::sqrt(sum / times.size());
    double largest = 0;
    for (int g = 0; g < groups; ++g) {
        const auto begin = x.begin() + 1 + g * taps;
        std::vector<double> all(begin, begin + static_cast<long>(taps));
        const double peak = *std::max_element(all.begin(), all.end());
        if (!(peak > 0))
            throw std::runtime_error("group " + std::to_string(g) + ": the fitted response never drops below the 1 level");
        largest = std::max(largest, peak);

        // keep taps from a little before the onset (5% of the peak)
        std::size_t onset = 0;
        while (onset < taps && all[onset] < 0.05 * peak)
            ++onset;
        const std::size_t first = onset >= 2 ? onset - 2 : 0;
        const std::size_t last = std::min(taps, first + static_cast<std::size_t>(plan.keep_taps));
        std::vector<double> kept(all.begin() + static_cast<long>(first), all.begin() + static_cast<long>(last));
        kept.resize(plan.keep_taps, 0.0);
        fit.start_ps.push_back(first * plan.step_ps);
        fit.taps.push_back(kept);
    }
    if (fit.residual_rms > plan.max_residual * largest)
        throw std::runtime_error("the pulse fit leaves " + std::to_string(fit.residual_rms) + " rms against a largest tap of "
                                 + std::to_string(largest) + ": the waves do not follow the bits sent");
    return fit;
}

Record analyse_pulse(const WaveTable& waves, const Record& sent, const std::string& channel)
{
    if (channel != "one_dimm" && channel != "two_dimm")
        throw std::runtime_error("channel must be one_dimm or two_dimm, not " + channel);
    const auto& vref_wave = waves["vref"];
    const auto& pad_wave = waves["dq"];
    const double tck = sent.number("tck_ps");
    const int count = static_cast<int>(sent.number("bursts"));
    std::vector<SentBurst> bursts;
    std::map<int, double> edge0;
    for (int i = 0; i < count; ++i) {
        const std::string prefix = "burst" + std::to_string(i) + "_";
        SentBurst burst;
        burst.group = static_cast<int>(sent.number(prefix + "rank"));
        burst.edge0_ps = sent.number(prefix + "edge0_ps");
        const auto bits = sent.numbers(prefix + "bits", 16);
        for (int k = 0; k < 16; ++k)
            burst.bits[k] = bits[k] != 0;
        if (burst.group < 0 || burst.group > 1)
            throw std::runtime_error(sent.origin() + ": the fit takes rank 0 and rank 1 only");
        edge0[burst.group] = burst.edge0_ps - sent.number(prefix + "command_ps");
        bursts.push_back(burst);
    }
    if (bursts.empty())
        throw std::runtime_error(sent.origin() + ": no bursts");
    const int groups = edge0.rbegin()->first + 1;

    PulseFitPlan plan;
    plan.ui_ps = tck / 2;
    plan.step_ps = plan.ui_ps / 16;
    plan.sample_ps = plan.ui_ps / 32;
    plan.from_ps = bursts.front().edge0_ps - 2 * tck;
    plan.to_ps = std::min(bursts.back().edge0_ps + 8 * tck + plan.fit_taps * plan.step_ps, pad_wave.end() / ps - plan.step_ps);
    const auto slicer = difference(waves["ctle_p"], waves["ctle_n"]);
    const auto fit = fit_pulses(slicer, bursts, groups, plan);
    const auto pad = fit_pulses(pad_wave, bursts, groups, plan);

    // DC gain from the settled drop of a long run of zeros, at the slicer and at the pad
    auto settled = [&](const std::vector<double>& taps) {
        double best = 0;
        for (int phase = 0; phase < 16; ++phase) {
            double sum = 0;
            for (std::size_t i = phase; i < taps.size(); i += 16)
                sum += taps[i];
            best = std::max(best, sum);
        }
        return best;
    };

    // The two-DIMM run also gives the keys both channels share; the one-DIMM run keeps its
    // own VREF, to which the model refers its 1 level.
    Record out;
    // VREF ripples with the CTLE's input kickback, so its mean over the fitted window is taken
    const double vref = integral(vref_wave, plan.from_ps * ps, plan.to_ps * ps) / ((plan.to_ps - plan.from_ps) * ps);
    const bool shared = channel == "two_dimm";
    if (shared) {
        out.set("cl_tck", sent.number("cl_tck"));
        out.set("pulse_step_ps", plan.step_ps);
        out.set("pulse_vref_v", vref);
        out.set("ctle_gain", settled(fit.taps[0]) / settled(pad.taps[0]));
    } else {
        out.set("pulse_one_dimm_vref_v", vref);
    }
    out.set("pulse_" + channel + "_one_mv", fit.one * 1e3);
    for (int g = 0; g < groups; ++g) {
        if (!edge0.count(g))
            throw std::runtime_error(sent.origin() + ": rank " + std::to_string(g) + " sent no burst");
        const std::string stub = g == 0 ? "near" : "far";
        std::vector<double> mv;
        for (double v : fit.taps[g])
            mv.push_back(v * 1e3);
        out.set("pulse_" + channel + "_" + stub + "_start_ps", fit.start_ps[g]);
        out.set("pulse_" + channel + "_" + stub + "_mv", mv);
        if (shared)
            out.set("rank" + std::to_string(g) + "_dram_edge0_ps", edge0[g]);
    }
    return out;
}

}  // namespace taprill
