#include "taprill/figures.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "taprill/eye.hpp"
#include "taprill/prbs.hpp"
#include "taprill/waveform.hpp"

namespace taprill {

Codes codes_found(const Characterisation& measured, const std::vector<Lane::Taken>& taken, int vref_code, int trim_rise,
                  int trim_fall, int gap_tck, int tccd, double cpt)
{
    const double tck = measured.tck_ps;
    Codes codes;
    codes.vref_code = vref_code;
    codes.trim_rise = trim_rise;
    codes.trim_fall = trim_fall;
    codes.trip_rise_at_code_mv = measured.trip_rise_mv.at(trim_rise & 63);
    codes.trip_fall_at_code_mv = measured.trip_fall_mv.at(trim_fall & 63);
    codes.tccd = tccd;
    codes.gap_tck = gap_tck;
    codes.cpt = cpt;
    double margin = std::numeric_limits<double>::infinity();
    for (std::size_t r = 0; r < measured.ranks.size(); ++r) {
        const double level = measured.vref_ratio.at(vref_code & 63) * measured.vddq;
        margin = std::min({margin, measured.ranks[r].high_v - level, level - measured.ranks[r].low_v});
    }
    codes.vref_margin_v = margin;

    for (std::size_t r = 0; r < taken.size() && r < measured.ranks.size(); ++r) {
        const auto& seen = taken[r];
        if (seen.coarse < 0)
            throw std::runtime_error("rank " + std::to_string(r) + " was never read in mission");
        const auto& arrival = measured.ranks[r];
        RankCodes rank;
        rank.coarse = seen.coarse;
        rank.gate_code = seen.gate_code;
        rank.dqs_code = seen.dqs_code;
        rank.first_code = seen.first_code;
        rank.position_tck = rank.coarse + rank.gate_code / cpt;
        rank.open_late_ps = seen.open_late_ps;

        // the reference routine's window at the tightest switch, for the gate as placed
        double closed = -std::numeric_limits<double>::infinity();
        for (std::size_t a = 0; a < measured.ranks.size() && a < taken.size(); ++a) {
            const int spacing = a == r ? tccd + 2 : gap_tck;
            closed = std::max(closed, measured.ranks[a].edge_ps[15] + measured.gate_close_ps - spacing * tck);
        }
        const double last_open = std::min(arrival.preamble_idle_ps, arrival.preamble_alt_ps) - measured.gate_open_ps;
        rank.gate_margin_ps = std::min(rank.open_late_ps - closed, last_open - rank.open_late_ps);

        double sum = 0;
        for (int edge = 0; edge < 14; ++edge) {
            const auto& strobe = edge % 2 == 0 ? measured.strobe_rise : measured.strobe_fall;
            sum += arrival.edge_ps[edge] + strobe.at(rank.dqs_code) - arrival.centre_ps[edge + 2];
        }
        rank.sample_error_ps = sum / 14;
        const double strobe = measured.strobe_first.at(rank.dqs_code);
        rank.bit0_idle_ps = arrival.preamble_idle_ps + strobe + measured.first_trim_ps.at(rank.first_code) - arrival.centre_ps[0];
        rank.bit0_alt_ps = arrival.preamble_alt_ps + strobe + measured.first_trim_ps.at(rank.first_code) - arrival.centre_ps[0];
        codes.ranks.push_back(rank);
    }
    if (codes.ranks.empty())
        throw std::runtime_error("no rank codes were taken");
    codes.delta_tck = std::fabs(codes.ranks.back().position_tck - codes.ranks.front().position_tck);
    Settings settings;
    settings.tccd = tccd;
    codes.guard_raised = std::max(0, gap_tck - rank_gap(codes.delta_tck, settings));
    return codes;
}

double bathtub_width_ui(const std::vector<std::vector<double>>& bathtub, double rate)
{
    if (bathtub.empty())
        return 0;
    double narrowest = std::numeric_limits<double>::infinity();
    for (const auto& curve : bathtub) {
        const int steps = static_cast<int>(curve.size());
        const int middle = steps / 2;
        if (curve.empty() || !(curve[middle] < rate)) {
            narrowest = 0;
            continue;
        }
        int low = middle, high = middle;
        while (low > 0 && curve[low - 1] < rate)
            --low;
        while (high < steps - 1 && curve[high + 1] < rate)
            ++high;
        narrowest = std::min(narrowest, static_cast<double>(high - low) / (steps - 1));
    }
    return narrowest;
}

namespace {

struct Placed {
    const PulseResponse* pulse;
    SentRead read;
};

// Slicer input of the two-DIMM channel over each run's own reads, and each rank's bits on its
// own grid. Every run starts from an idle bus, so the runs' waveforms are kept apart.
std::map<int, double> eyes_of(const LinkParameters& parameters, const std::vector<std::vector<SentRead>>& runs, const std::vector<int>& ranks)
{
    const double ui = parameters.measured.tck_ps / 2;
    const auto& channel = parameters.two_dimm;
    if (runs.empty())
        throw std::runtime_error("no reads to build a model eye from");
    std::vector<std::vector<Placed>> placed_runs;
    for (const auto& reads : runs) {
        if (reads.empty())
            throw std::runtime_error("no reads to build a model eye from");
        std::vector<Placed> placed;
        for (const auto& read : reads) {
            if (read.rank < 0 || read.rank > 1)
                throw std::runtime_error("the two-DIMM channel has rank 0 (near) and rank 1 (far) only, not rank " + std::to_string(read.rank));
            if (read.bits.size() != 16)
                throw std::runtime_error("a read needs 16 bits");
            placed.push_back({read.rank == 0 ? &channel.near : &channel.far, read});
        }
        placed_runs.push_back(placed);
    }

    // The eye groups refer to these waveforms, so the list must not grow once they are taken.
    std::vector<Waveform> waves;
    waves.reserve(placed_runs.size());
    std::map<int, std::vector<EyeGroup>> groups;
    for (const auto& placed : placed_runs) {
        auto level = [&](double t) {
            double v = channel.one_mv;
            for (const auto& burst : placed)
                for (int k = 0; k < 16; ++k)
                    if (!burst.read.bits[k])
                        v -= burst.pulse->at(t - burst.read.edge0_ps - k * ui);
            return v;
        };

        waves.push_back({"model", {}, {}});
        auto& wave = waves.back();
        double begin = placed.front().read.edge0_ps, end = begin;
        for (const auto& burst : placed) {
            begin = std::min(begin, burst.read.edge0_ps);
            end = std::max(end, burst.read.edge0_ps + 16 * ui + burst.pulse->start_ps + burst.pulse->span_ps());
        }
        for (double t = begin; t <= end; t += ui / 64) {
            wave.time.push_back(t * 1e-12);
            wave.value.push_back(level(t) * 1e-3);
        }
        const double mid = 0.5 * (*std::max_element(wave.value.begin(), wave.value.end()) + *std::min_element(wave.value.begin(), wave.value.end()));

        for (int rank : ranks) {
            std::vector<EyeBit> bits;
            for (const auto& burst : placed) {
                if (burst.read.rank != rank)
                    continue;
                // The grid is fitted within half a UI of its guess, so the guess is a bit boundary:
                // half a UI before the pulse response's peak, which comes later at slow.
                const auto& taps = burst.pulse->mv;
                const auto peak = std::max_element(taps.begin(), taps.end()) - taps.begin();
                const double boundary_ps = burst.pulse->start_ps + peak * burst.pulse->step_ps - ui / 2;
                const double guess = (burst.read.edge0_ps + boundary_ps) * 1e-12;
                const auto found = crossings(wave, mid, Edge::both, guess + 0.5 * ui * 1e-12, guess + 15.5 * ui * 1e-12);
                const double start = fit_grid(found, guess, ui * 1e-12);
                for (int k = 0; k < 16; ++k)
                    bits.push_back({start + k * ui * 1e-12, burst.read.bits[k]});
            }
            if (!bits.empty())
                groups[rank].push_back({wave, bits});
        }
    }

    std::map<int, double> out;
    for (int rank : ranks) {
        if (!groups.count(rank))
            throw std::runtime_error("rank " + std::to_string(rank) + " has no read");
        out[rank] = eye_opening(groups.at(rank), ui * 1e-12).height * 1e3;
    }
    return out;
}

}  // namespace

double model_eye_mv(const LinkParameters& parameters, int gap_tck, int start_tck, int reads)
{
    const double tck = parameters.measured.tck_ps;
    std::vector<SentRead> sent;
    Prbs7 prbs;
    for (int i = 0; i < reads; ++i) {
        const int rank = i % 2;
        const double command = (start_tck + i * gap_tck) * tck;
        sent.push_back({rank, command + parameters.dram_edge0_ps[rank], prbs.take(16)});
    }
    return eyes_of(parameters, {sent}, {1}).at(1);
}

std::vector<SentRead> sent_reads(const Record& sent)
{
    const int count = static_cast<int>(sent.number("bursts"));
    if (count < 1)
        throw std::runtime_error(sent.origin() + ": no bursts");
    std::vector<SentRead> reads;
    for (int i = 0; i < count; ++i) {
        const std::string prefix = "burst" + std::to_string(i) + "_";
        SentRead read;
        read.rank = static_cast<int>(sent.number(prefix + "rank"));
        read.edge0_ps = sent.number(prefix + "edge0_ps");
        for (double bit : sent.numbers(prefix + "bits", 16))
            read.bits.push_back(bit != 0);
        reads.push_back(read);
    }
    return reads;
}

std::map<int, double> model_eyes_mv(const LinkParameters& parameters, const std::vector<SentRead>& reads)
{
    return model_eyes_of_runs_mv(parameters, {reads});
}

std::map<int, double> model_eyes_of_runs_mv(const LinkParameters& parameters, const std::vector<std::vector<SentRead>>& runs)
{
    std::vector<int> ranks;
    for (const auto& reads : runs)
        for (const auto& read : reads)
            if (std::find(ranks.begin(), ranks.end(), read.rank) == ranks.end())
                ranks.push_back(read.rank);
    std::sort(ranks.begin(), ranks.end());
    return eyes_of(parameters, runs, ranks);
}

EyeAgreement eye_agreement(const std::map<int, double>& model_mv, const std::map<int, double>& lane_mv)
{
    if (model_mv.empty() || model_mv.size() != lane_mv.size())
        throw std::runtime_error("the model and the lane must give an eye for the same ranks");
    EyeAgreement out;
    for (const auto& [rank, lane] : lane_mv) {
        const auto model = model_mv.find(rank);
        if (model == model_mv.end())
            throw std::runtime_error("the model gives no eye for rank " + std::to_string(rank));
        if (!(lane > 0) || !std::isfinite(lane) || !std::isfinite(model->second))
            throw std::runtime_error("rank " + std::to_string(rank) + ": the lane's eye is closed or not a number, so no error can be taken against it");
        const double error = 100 * std::fabs(model->second - lane) / lane;
        out.error_pct[rank] = error;
        if (out.worst_rank < 0 || error > out.worst_pct) {
            out.worst_pct = error;
            out.worst_rank = rank;
        }
    }
    return out;
}

}  // namespace taprill
