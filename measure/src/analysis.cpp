#include "taprill/analysis.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <map>
#include <numeric>
#include <sstream>
#include <stdexcept>

#include "taprill/eye.hpp"
#include "taprill/words.hpp"

namespace taprill {

namespace {

constexpr double ps = 1e-12;

struct Read {
    int rank = 0;
    double command = 0;  // s
    double edge0 = 0;    // s, at the DRAM
    std::array<int, 16> bits{};
    std::map<std::string, int> codes;
};

struct Run {
    double tck = 0;
    double ui = 0;
    int cl = 0;
    double vdd = 0;
    std::vector<Read> reads;

    // Nothing of the reads can arrive before this; what comes earlier is power-up.
    double first_arrival() const { return reads.front().edge0 - 2 * tck; }
};

Run reads_of(const Record& sent)
{
    Run run;
    run.tck = sent.number("tck_ps") * ps;
    run.ui = run.tck / 2;
    run.cl = static_cast<int>(sent.number("cl_tck"));
    run.vdd = sent.number("vdd");
    const int count = static_cast<int>(sent.number("bursts"));
    for (int i = 0; i < count; ++i) {
        const std::string prefix = "burst" + std::to_string(i) + "_";
        Read read;
        read.rank = static_cast<int>(sent.number(prefix + "rank"));
        read.command = sent.number(prefix + "command_ps") * ps;
        read.edge0 = sent.number(prefix + "edge0_ps") * ps;
        const auto bits = sent.numbers(prefix + "bits", 16);
        for (int k = 0; k < 16; ++k)
            read.bits[k] = bits[k] != 0;
        for (const char* name : {"coarse", "gate_code", "dqs_code", "first_code"})
            if (sent.has(prefix + name))
                read.codes[name] = static_cast<int>(sent.number(prefix + name));
        run.reads.push_back(read);
    }
    if (run.reads.empty())
        throw std::runtime_error(sent.origin() + ": no bursts");
    return run;
}

int code_of(const Read& read, const std::string& name, std::size_t index)
{
    const auto found = read.codes.find(name);
    if (found == read.codes.end())
        throw std::runtime_error("read " + std::to_string(index) + " has no " + name);
    return found->second;
}

// Consecutive groups of `size` times, one for each burst; the count must come out exact.
std::vector<std::vector<double>> groups_of(const std::vector<double>& times, std::size_t bursts, std::size_t size, const std::string& what)
{
    if (times.size() != bursts * size)
        throw std::runtime_error(what + ": " + std::to_string(times.size()) + " edges, " + std::to_string(bursts) + " bursts of "
                                 + std::to_string(size) + " expected");
    std::vector<std::vector<double>> groups;
    for (std::size_t i = 0; i < bursts; ++i)
        groups.emplace_back(times.begin() + i * size, times.begin() + (i + 1) * size);
    return groups;
}

// The 18 edges of each burst of a CMOS strobe, from `from` on. A burst starts at a rising edge
// after the strobe has rested low for more than `rest` (inside a burst it is low for half a
// tCK). Edge -2 may come early after an idle bus, so only the low time is telling.
std::vector<std::vector<double>> strobe_bursts(const Waveform& wave, double threshold, double rest, double from, std::size_t bursts,
                                               const std::string& what)
{
    const auto rising = crossings(wave, threshold, Edge::rising, from);
    const auto edges = crossings(wave, threshold, Edge::both, from);
    std::vector<std::vector<double>> found;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const bool up = std::binary_search(rising.begin(), rising.end(), edges[k]);
        if (up && (k == 0 || edges[k] - edges[k - 1] > rest))
            found.emplace_back();
        if (found.empty())
            throw std::runtime_error(what + ": the strobe starts with a falling edge");
        found.back().push_back(edges[k]);
    }
    if (found.size() != bursts)
        throw std::runtime_error(what + ": " + std::to_string(found.size()) + " bursts, " + std::to_string(bursts) + " were sent");
    for (std::size_t i = 0; i < found.size(); ++i)
        if (found[i].size() != 18)
            throw std::runtime_error(what + ", burst " + std::to_string(i) + ": " + std::to_string(found[i].size()) + " edges, a burst has 18");
    return found;
}

double mean(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("no values to average");
    return std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

// Boundary of bit 0 at the slicer input, fitted to the burst's own transitions.
double bit_grid(const Waveform& diff, double guess, double ui)
{
    return fit_grid(crossings(diff, 0, Edge::both, guess + 0.5 * ui, guess + 15.5 * ui), guess, ui);
}

std::vector<double> ps_of(const std::vector<double>& seconds)
{
    std::vector<double> out;
    for (double t : seconds)
        out.push_back(t / ps);
    return out;
}

template <std::size_t N>
std::vector<double> means(const std::vector<std::array<double, N>>& rows)
{
    std::vector<double> out(N, 0.0);
    for (const auto& row : rows)
        for (std::size_t k = 0; k < N; ++k)
            out[k] += row[k] / rows.size();
    return out;
}

double interpolate(const std::vector<double>& codes, const std::vector<double>& values, double code)
{
    if (codes.size() < 2 || codes.size() != values.size() || code < codes.front() || code > codes.back())
        throw std::runtime_error("code " + std::to_string(code) + " lies outside the strobe table");
    std::size_t i = 1;
    while (i + 1 < codes.size() && codes[i] < code)
        ++i;
    return values[i - 1] + (code - codes[i - 1]) / (codes[i] - codes[i - 1]) * (values[i] - values[i - 1]);
}

}  // namespace

Record analyse_front(const WaveTable& waves, const Record& sent)
{
    const Run run = reads_of(sent);
    const auto& dq = waves["dq"];
    const auto& strobe = waves["dqs_rx"];
    const auto diff = difference(waves["ctle_p"], waves["ctle_n"]);
    std::map<int, std::vector<double>> idle, alternate;
    std::map<int, std::vector<std::array<double, 16>>> edges, centres;
    std::map<int, double> high, low;
    const auto bursts = strobe_bursts(strobe, run.vdd / 2, 0.64 * run.tck, run.first_arrival(), run.reads.size(), "the gate input");
    for (std::size_t i = 0; i < run.reads.size(); ++i) {
        const auto& read = run.reads[i];
        const auto& edge = bursts[i];
        const double start = bit_grid(diff, edge[2], run.ui);
        std::array<double, 16> edge_row{}, centre_row{};
        for (int k = 0; k < 16; ++k) {
            edge_row[k] = edge[k + 2] - read.command;
            centre_row[k] = start + (k + 0.5) * run.ui - read.command;
            const double level = dq.at(start + (k + 0.5) * run.ui);
            if (read.bits[k])
                high[read.rank] = high.count(read.rank) ? std::min(high[read.rank], level) : level;
            else
                low[read.rank] = low.count(read.rank) ? std::max(low[read.rank], level) : level;
        }
        edges[read.rank].push_back(edge_row);
        centres[read.rank].push_back(centre_row);
        const bool after_idle = i == 0 || read.command - run.reads[i - 1].command >= 16 * run.tck;
        if (after_idle)
            idle[read.rank].push_back(edge[0] - read.command);
        else if (run.reads[i - 1].rank != read.rank)
            alternate[read.rank].push_back(edge[0] - read.command);
    }
    Record out;
    for (const auto& [rank, rows] : edges) {
        const std::string prefix = "rank" + std::to_string(rank) + "_";
        if (idle.count(rank))
            out.set(prefix + "preamble_idle_ps", mean(idle[rank]) / ps);
        if (alternate.count(rank))
            out.set(prefix + "preamble_alt_ps", mean(alternate[rank]) / ps);
        out.set(prefix + "edge_ps", ps_of(means(rows)));
        out.set(prefix + "centre_ps", ps_of(means(centres[rank])));
        if (!high.count(rank) || !low.count(rank))
            throw std::runtime_error("rank " + std::to_string(rank) + " sent no 1 or no 0");
        out.set(prefix + "high_v", high[rank]);
        out.set(prefix + "low_v", low[rank]);
    }
    return out;
}

Record analyse_table(const WaveTable& waves, const Record& plan, const std::string& name)
{
    const double vdd = plan.number("vdd"), spacing = plan.number("spacing_ps") * ps;
    const int edges = static_cast<int>(plan.number("edges"));
    const auto codes = plan.numbers("codes");
    const auto& input = waves["in"];
    const auto& output = waves["out"];
    const bool inverted = waves.has("outb");

    // idle time before each code's edges and the code's move into it, one value or one a code
    auto each = [&](const std::string& key) {
        auto values = plan.numbers(key);
        if (values.size() == 1)
            values.assign(codes.size(), values[0]);
        if (values.size() != codes.size())
            throw std::runtime_error(plan.origin() + ": " + key + " needs one value or one for each code");
        for (auto& value : values)
            value *= ps;
        return values;
    };
    const auto idle = each("idle_ps");
    const auto moves = plan.has("code_at_ps") ? each("code_at_ps") : std::vector<double>(codes.size(), 0.0);
    const double guard = plan.has("guard_ps") ? plan.number("guard_ps") * ps : 0;

    std::vector<double> rise, fall, first;
    double t = plan.number("start_ps") * ps;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        const std::string what = name + " code " + std::to_string(static_cast<int>(codes[i]));
        t += idle[i];
        const double end = t + edges * spacing;
        const double to = end + (i + 1 < codes.size() ? idle[i + 1] : idle[i]);
        const auto in = crossings(input, vdd / 2, Edge::both, t - spacing / 2, t + (edges - 0.5) * spacing);
        if (static_cast<int>(in.size()) != edges)
            throw std::runtime_error(what + ": " + std::to_string(in.size()) + " input edges, expected " + std::to_string(edges));
        const auto up = crossings(output, vdd / 2, Edge::rising, in[0], to);
        const auto down = inverted ? crossings(waves["outb"], vdd / 2, Edge::rising, in[1], to)
                                   : crossings(output, vdd / 2, Edge::falling, in[1], to);
        if (static_cast<int>(up.size()) < edges / 2 || static_cast<int>(down.size()) < edges / 2)
            throw std::runtime_error(what + ": the output lost edges");
        std::vector<double> rising, falling;
        for (int k = 0; k < edges / 2; ++k) {
            if (k > 0 || edges == 2)
                rising.push_back(up[k] - in[2 * k]);
            falling.push_back(down[k] - in[2 * k + 1]);
        }

        // The next code must move only once this code's last edge has left the line.
        if (i + 1 < codes.size() && plan.has("code_at_ps")) {
            const double last = std::max(up[edges / 2 - 1], down[edges / 2 - 1]);
            if (last > end + moves[i + 1] - guard)
                throw std::runtime_error(what + ": an edge left the line " + std::to_string((last - end - moves[i + 1]) / ps)
                                         + " ps from the next code's move, closer than the guard");
        }
        first.push_back((up[0] - in[0]) / ps);
        rise.push_back(mean(rising) / ps);
        fall.push_back(mean(falling) / ps);
        t = end;
    }
    Record out;
    out.set(name + "_code", codes);
    out.set(name + "_rise_ps", rise);
    out.set(name + "_fall_ps", fall);
    out.set(name + "_first_ps", first);
    return out;
}

Record analyse_gate(const WaveTable& waves, const Record& sent)
{
    const Run run = reads_of(sent);
    const auto& input = waves["dqs_in"];
    const auto& gated = waves["dqs_gated"];
    const auto& early = waves["open_early"];
    const auto& late = waves["open_late"];
    const auto& enable = waves["enable"];
    const auto& state = waves["state"];
    std::vector<double> offsets, rise, fall, opening, closing;
    std::map<int, std::vector<double>> first;
    int n0 = -1;
    const auto inputs = strobe_bursts(input, run.vdd / 2, 0.64 * run.tck, run.first_arrival(), run.reads.size(), "dqs_in");
    const auto outputs = groups_of(crossings(gated, run.vdd / 2, Edge::both, run.first_arrival()), run.reads.size(), 18, "dqs_gated");
    for (std::size_t i = 0; i < run.reads.size(); ++i) {
        const auto& read = run.reads[i];
        const double until = i + 1 < run.reads.size() ? run.reads[i + 1].command : early.end();
        const auto opened = crossings(early, run.vdd / 2, Edge::rising, read.command, until);
        if (opened.empty())
            throw std::runtime_error("read " + std::to_string(i) + ": open_early never rose");
        const double latency = opened.front() - read.command - (1 + code_of(read, "coarse", i)) * run.tck;
        const int whole = static_cast<int>(std::floor(latency / run.tck));
        if (n0 >= 0 && whole != n0)
            throw std::runtime_error("read " + std::to_string(i) + ": open_early is " + std::to_string(whole) + " tCK late, earlier reads "
                                     + std::to_string(n0));
        n0 = whole;
        offsets.push_back(latency - whole * run.tck);

        const auto& in = inputs[i];
        const auto& out = outputs[i];

        // the latch: from open_late to the strobe enable, and from the 9th falling edge to its close
        const auto arrived = crossings(late, run.vdd / 2, Edge::rising, opened.front(), in[0]);
        const auto enabled = arrived.empty() ? arrived : crossings(enable, run.vdd / 2, Edge::rising, arrived.front(), in[0]);
        const auto closed = crossings(state, run.vdd / 2, Edge::falling, in[17], in[17] + 2 * run.tck);
        if (enabled.empty() || closed.empty())
            throw std::runtime_error("read " + std::to_string(i) + ": the gate did not open before the preamble or close after it");
        opening.push_back(enabled.front() - arrived.front());
        closing.push_back(closed.front() - in[17]);
        for (int k = 2; k < 18; ++k)
            (k % 2 == 0 ? rise : fall).push_back(out[k] - in[k]);
        first[code_of(read, "first_code", i)].push_back(out[0] - in[0]);
    }
    const auto [least, most] = std::minmax_element(offsets.begin(), offsets.end());
    if (*most - *least > 30 * ps)
        throw std::runtime_error("open_early moves by " + std::to_string((*most - *least) / ps) + " ps from read to read");
    Record out;
    out.set("gate_n0", n0);
    out.set("gate_td_ps", mean(offsets) / ps);
    out.set("gate_open_ps", mean(opening) / ps);
    out.set("gate_close_ps", mean(closing) / ps);
    out.set("gate_path_rise_ps", mean(rise) / ps);
    out.set("gate_path_fall_ps", mean(fall) / ps);
    std::vector<double> codes, delays;
    for (const auto& [code, values] : first) {
        codes.push_back(code);
        delays.push_back(mean(values) / ps);
    }
    out.set("gate_first_code", codes);
    out.set("gate_first_ps", delays);
    return out;
}

Record analyse_slicer(const std::string& log, const std::string& origin)
{
    std::map<int, double> rise, fall;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string tag;
        int code = -1;
        double value = NAN;
        if (!(words >> tag) || (tag != "trip_rise" && tag != "trip_fall"))
            continue;
        if (!(words >> code >> value) || code < 0 || code > 63 || !std::isfinite(value))
            throw std::runtime_error(origin + ": cannot read '" + line + "'");
        (tag == "trip_rise" ? rise : fall)[code] = value;
    }
    if (rise.empty() || rise.size() != fall.size())
        throw std::runtime_error(origin + ": no complete set of slicer trip points");
    Record out;
    std::vector<double> codes, rising, falling;
    for (const auto& [code, value] : rise) {
        if (!fall.count(code))
            throw std::runtime_error(origin + ": trim code " + std::to_string(code) + " has no trip point for the fall slicer");
        codes.push_back(code);
        rising.push_back(value);
        falling.push_back(fall[code]);
    }
    out.set("slicer_code", codes);
    out.set("slicer_rise_mv", rising);
    out.set("slicer_fall_mv", falling);
    return out;
}

Record analyse_vref(const std::string& log, const std::string& origin)
{
    std::vector<double> ratio(64, NAN);
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string tag;
        int code = -1;
        double value = NAN;
        if (!(words >> tag) || tag != "vref_ratio")
            continue;
        if (!(words >> code >> value) || code < 0 || code > 63 || !std::isfinite(value))
            throw std::runtime_error(origin + ": cannot read '" + line + "'");
        ratio[code] = value;
    }
    for (int code = 0; code < 64; ++code)
        if (std::isnan(ratio[code]))
            throw std::runtime_error(origin + ": no vref_ratio for code " + std::to_string(code));
    Record out;
    out.set("vref_ratio", ratio);
    return out;
}

Record analyse_rusage(const std::string& log, const std::string& origin, const std::string& name)
{
    const std::vector<std::pair<std::string, std::string>> keys{
        {"Transient timepoints", "points"}, {"Accepted timepoints", "accepted"}, {"Rejected timepoints", "rejected"}, {"Total iterations", "iterations"}};
    std::map<std::string, double> found;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        const auto equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        const std::string key = line.substr(0, equals);
        for (const auto& [label, figure] : keys) {
            if (key != label)
                continue;
            std::istringstream words(line.substr(equals + 3));
            double value = NAN;
            std::string rest;
            if (!(words >> value) || (words >> rest) || !(value >= 0) || value != std::floor(value))
                throw std::runtime_error(origin + ": cannot read '" + line + "'");
            found[figure] = value;
        }
    }
    Record out;
    for (const auto& [label, figure] : keys) {
        if (!found.count(figure))
            throw std::runtime_error(origin + ": no '" + label + "' from rusage all");
        out.set(figure + "_" + name, found[figure]);
    }
    return out;
}

namespace {

// Signed trim value of a sign-magnitude code: bit 5 is the sign.
// Trip points at every code from those measured: linear in the magnitude, each sign apart.
std::vector<double> every_trim(const std::vector<double>& codes, const std::vector<double>& trips, const std::string& what)
{
    std::vector<double> out(64);
    for (int code = 0; code < 64; ++code) {
        const bool negative = code & 32;
        std::vector<double> x, y;
        for (std::size_t i = 0; i < codes.size(); ++i) {
            const int measured = static_cast<int>(codes[i]);
            if (static_cast<bool>(measured & 32) == negative) {
                x.push_back(measured & 31);
                y.push_back(trips[i]);
            }
        }
        if (x.size() < 2 || x.front() != 0 || x.back() != 31)
            throw std::runtime_error(what + ": each sign needs trip points at magnitudes 0 and 31");
        out[code] = interpolate(x, y, code & 31);
    }
    return out;
}

}  // namespace

Record combine(const Record& parts)
{
    Record out;
    out.set("tck_ps", parts.number("tck_ps"));
    out.set("vddq", parts.number("vddq"));

    // strobe path: the gate's own path, then the DQS line and the clock buffer
    const auto line_codes = parts.numbers("line_code");
    const std::size_t count = line_codes.size();
    auto shifted = [&](const std::string& key, double by) {
        auto values = parts.numbers(key, count);
        for (auto& value : values)
            value += by;
        return values;
    };
    const auto first_codes = parts.numbers("gate_first_code");
    const auto first_delays = parts.numbers("gate_first_ps", first_codes.size());
    if (first_codes.front() != 0 || first_codes.back() != 15)
        throw std::runtime_error("the first-edge trim was not measured at codes 0 and 15");
    out.set("strobe_code", line_codes);
    out.set("strobe_rise_ps", shifted("line_rise_ps", parts.number("gate_path_rise_ps")));
    out.set("strobe_fall_ps", shifted("line_fall_ps", parts.number("gate_path_fall_ps")));
    out.set("strobe_first_ps", shifted("line_first_ps", first_delays.front()));
    std::vector<double> trim;
    for (int code = 0; code < 16; ++code)
        trim.push_back(interpolate(first_codes, first_delays, code) - first_delays.front());
    out.set("first_trim_ps", trim);

    // gate placement
    out.set("gate_code", parts.numbers("fine_code"));
    out.set("gate_fine_ps", parts.numbers("fine_rise_ps"));
    out.set("gate_n0", parts.number("gate_n0"));
    out.set("gate_td_ps", parts.number("gate_td_ps"));
    out.set("gate_open_ps", parts.number("gate_open_ps"));
    out.set("gate_close_ps", parts.number("gate_close_ps"));

    // slicers and VREF
    const auto slicer_codes = parts.numbers("slicer_code");
    out.set("trip_rise_mv", every_trim(slicer_codes, parts.numbers("slicer_rise_mv", slicer_codes.size()), "rise slicer"));
    out.set("trip_fall_mv", every_trim(slicer_codes, parts.numbers("slicer_fall_mv", slicer_codes.size()), "fall slicer"));
    out.set("vref_ratio", parts.numbers("vref_ratio", 64));
    return out;
}

StrobeReach strobe_reach(const Eye& eye, double phase_ui, double code0_shift_ui, double full_shift_ui)
{
    if (!(eye.width_ui > 0))
        throw std::runtime_error("the bit+2 eye is closed, so the DQS line's reach has no edges to compare with");
    if (code0_shift_ui > 0 || full_shift_ui < 0)
        throw std::runtime_error("the DQS line's delay must not fall from code 0 to the trained code or beyond");
    StrobeReach reach;
    reach.code0_margin_ui = (eye.left_ui - 0.5) - (phase_ui + code0_shift_ui);
    reach.full_margin_ui = (phase_ui + full_shift_ui) - (eye.right_ui - 0.5);
    return reach;
}

Record analyse_lane(const WaveTable& waves, const Record& sent, const Record& codes, const Record& characterisation)
{
    return analyse_lane(std::vector<LanePiece>{{waves, sent}}, codes, characterisation);
}

Record analyse_lane(const std::vector<LanePiece>& pieces, const Record& codes, const Record& characterisation)
{
    if (pieces.empty())
        throw std::runtime_error("no lane run to analyse");
    std::vector<Run> runs;
    for (const auto& piece : pieces)
        runs.push_back(reads_of(piece.sent));
    for (std::size_t p = 1; p < pieces.size(); ++p)
        for (const char* key : {"tck_ps", "vdd", "vddq"})
            if (pieces[p].sent.number(key) != pieces[0].sent.number(key)) {
                std::ostringstream text;
                text << pieces[p].sent.origin() << ": " << key << " = " << pieces[p].sent.number(key) << ", but " << pieces[0].sent.origin()
                     << " has " << pieces[0].sent.number(key) << ", and the runs of one lane must share tCK and supplies";
                throw std::runtime_error(text.str());
            }
    const double ui = runs.front().ui, half = runs.front().vdd / 2;
    int far = 0;
    for (const auto& run : runs)
        for (const auto& read : run.reads)
            far = std::max(far, read.rank);

    // The eyes hold references to each run's slicer input, so these must not move.
    std::vector<Waveform> diffs;
    diffs.reserve(pieces.size());
    std::vector<EyeGroup> far_groups;
    std::map<int, std::vector<EyeGroup>> data_groups, rank_groups;
    int errors = 0, bits = 0, lost_words = 0, flag_errors = 0;
    double missing_events = 0, joules = 0;
    std::map<int, std::vector<double>> bit0, bit1, data, latency, path;
    std::vector<double> idle_bit0;
    for (std::size_t p = 0; p < pieces.size(); ++p) {
        const auto& waves = pieces[p].waves;
        const auto& sent = pieces[p].sent;
        const Run& run = runs[p];
        const std::size_t count = run.reads.size();
        const std::string where = pieces.size() > 1 ? sent.origin() + ", " : "";
        diffs.push_back(difference(waves["ctle_p"], waves["ctle_n"]));
        const auto& diff = diffs.back();
        const auto pad_strobe = difference(waves["dqs_t"], waves["dqs_c"]);
        const auto& dq = waves["dq"];
        const auto rise_words = read_words(waves, {"rwclk", "rfirst", {"rq0", "rq1", "rq2", "rq3"}}, half);
        const auto fall_words = read_words(waves, {"fwclk", "ffirst", {"fq0", "fq1", "fq2", "fq3"}}, half);

        // strobe edges at the gate input, and the slicers' sampling edges, burst by burst
        // The gate passes exactly 18 edges a burst, so the slicer clocks' edges fall into bursts in order.
        const double from = run.first_arrival();
        const auto strobe = strobe_bursts(waves["dqs_rx"], half, 0.64 * run.tck, from, count, where + "the gate input");
        const auto rise_clock = groups_of(crossings(waves["clk"], half, Edge::rising, from), count, 9, where + "the rise slicer clock");
        const auto fall_clock = groups_of(crossings(waves["clkb"], half, Edge::rising, from), count, 9, where + "the fall slicer clock");

        std::vector<EyeBit> far_bits;
        std::map<int, std::vector<EyeBit>> data_bits, rank_bits;
        for (std::size_t i = 0; i < count; ++i) {
            const auto& read = run.reads[i];
            const auto& edge = strobe[i];

            // A burst's words are loaded after its 5th and 9th sampling edges, so each rises
            // between the burst's first sampling edge and the next burst's fifth. Their falls
            // cannot place them, because at the far-to-near switch the last word's wclk can
            // still be high at the next burst's first edge.
            auto words_of = [&](const std::vector<Word>& words, const std::vector<std::vector<double>>& clock) {
                std::vector<Word> mine;
                const double until = i + 1 < count ? clock[i + 1][4] : 1e300;
                for (const auto& word : words)
                    if (word.rise > clock[i][0] && word.rise < until)
                        mine.push_back(word);
                return mine;
            };
            const auto check = check_burst(read.bits, words_of(rise_words, rise_clock), words_of(fall_words, fall_clock));
            errors += check.errors;
            bits += check.bits;
            lost_words += check.missing_words;
            flag_errors += check.flag_errors;

            // sampling phase against the bit grid at the slicer input; edge j samples bit j + 2
            const double start = bit_grid(diff, edge[2], ui);
            auto sample = [&](int bit) { return bit % 2 == 0 ? rise_clock[i][bit / 2] : fall_clock[i][bit / 2]; };
            auto phase = [&](int bit) { return (sample(bit) - (start + (bit + 0.5) * ui)) / ui; };
            // Bit 0 is judged apart after an idle bus and after the other rank's burst.
            if (i == 0)
                idle_bit0.push_back(phase(0));
            else if (run.reads[i - 1].rank != read.rank)
                bit0[read.rank].push_back(phase(0));
            bit1[read.rank].push_back(phase(1));
            for (int bit = 2; bit < 16; ++bit) {
                data[read.rank].push_back(phase(bit));
                data_bits[read.rank].push_back({start + bit * ui, read.bits[bit]});
            }

            // strobe latency from the DQS pad, less the DQ path from pad to slicer input
            const auto pad_edges = crossings(pad_strobe, 0, Edge::both, edge[1] - 0.75 * ui, edge[17]);
            if (pad_edges.size() < 17)
                throw std::runtime_error(where + "burst " + std::to_string(i) + ": fewer than 17 strobe crossings at the pad");
            for (int j = 0; j < 14; ++j)
                latency[read.rank].push_back(sample(j + 2) - pad_edges[j + 1]);
            const auto slicer_side = crossings(diff, 0, Edge::both, start + 0.5 * ui, start + 15.5 * ui);
            const auto pad_side = crossings(dq, waves["vref"].at(start), Edge::both, start - 0.5 * ui, start + 15.5 * ui);
            for (double t : slicer_side) {
                double nearest = -1;
                for (double p : pad_side)
                    if (p <= t && t - p < 0.4 * ui)
                        nearest = p;
                if (nearest >= 0)
                    path[read.rank].push_back(t - nearest);
            }

            for (int k = 0; k < 16; ++k)
                rank_bits[read.rank].push_back({start + k * ui, read.bits[k]});
            if (read.rank == far && far > 0)
                for (int k = 0; k < 16; ++k)
                    far_bits.push_back({start + k * ui, read.bits[k]});
        }
        if (!far_bits.empty())
            far_groups.push_back({diff, far_bits});
        for (const auto& [rank, list] : data_bits)
            data_groups[rank].push_back({diff, list});
        for (const auto& [rank, list] : rank_bits)
            rank_groups[rank].push_back({diff, list});
        missing_events += static_cast<double>(crossings(waves["missing"], half, Edge::rising, from).size());

        // energy of the PHY supplies from the first preamble to the end of the last burst
        const double begin = run.reads.front().edge0 - 2 * run.tck;
        const double end = run.reads.back().edge0 + 10 * run.tck;
        joules += run.vdd * integral(waves["idd"], begin, end) + sent.number("vddq") * integral(waves["iref"], begin, end);
    }
    if (far_groups.empty())
        throw std::runtime_error("no far-rank burst in the run");
    const Eye eye = eye_opening(far_groups, ui);

    Record out;
    out.set("errors", errors);
    out.set("bits", bits);
    out.set("lost_words", lost_words);
    out.set("flag_errors", flag_errors);
    out.set("missing_events", missing_events);
    out.set("far_eye_mv", eye.height * 1e3);
    out.set("far_eye_ui", eye.width_ui);
    const double threshold = 0.5 * (codes.number("trip_rise_at_code_mv") + codes.number("trip_fall_at_code_mv"));
    out.set("far_eye_centre_offset_mv", eye.centre * 1e3 - threshold);
    out.set("energy_pj", joules / bits * 1e12);
    out.set("gap_over_base_tck", codes.number("gap_tck") - codes.number("tccd"));
    // Each run opens after an idle bus, so the worst of their first bursts is taken.
    double idle_worst = idle_bit0.front();
    for (double phase : idle_bit0)
        if (std::fabs(phase) > std::fabs(idle_worst))
            idle_worst = phase;
    out.set("idle_bit0_phase_ui", idle_worst);
    const auto& strobe_codes = characterisation.numbers("strobe_code");
    auto table = [&](double code) {
        return 0.5 * (interpolate(strobe_codes, characterisation.numbers("strobe_rise_ps"), code)
                      + interpolate(strobe_codes, characterisation.numbers("strobe_fall_ps"), code)) * ps;
    };
    const double full_code = strobe_codes.back();
    double code0_margin = std::numeric_limits<double>::infinity(), full_margin = code0_margin;
    bool closed = false;
    for (const auto& [rank, phases] : data) {
        const std::string prefix = "rank" + std::to_string(rank) + "_";
        out.set(prefix + "eye_mv", eye_opening(rank_groups.at(rank), ui).height * 1e3);
        if (!bit0[rank].empty())
            out.set(prefix + "bit0_phase_ui", mean(bit0[rank]));
        out.set(prefix + "bit1_phase_ui", mean(bit1[rank]));
        out.set(prefix + "data_phase_ui", mean(phases));
        out.set(prefix + "data_phase_min_ui", *std::min_element(phases.begin(), phases.end()));
        out.set(prefix + "data_phase_max_ui", *std::max_element(phases.begin(), phases.end()));
        const double trained = (mean(latency[rank]) - mean(path[rank])) / ui;
        const double code = codes.number(prefix + "dqs_code");
        out.set(prefix + "latency_ui", trained);
        out.set(prefix + "latency_code0_ui", trained - (table(code) - table(0)) / ui);
        out.set(prefix + "latency_full_ui", trained + (table(full_code) - table(code)) / ui);
        out.set(prefix + "dq_path_ps", mean(path[rank]) / ps);

        // Reach of the line against this rank's own bit+2 eye (bits 2 to 15). A closed eye
        // leaves both margins out, so that their rows fail rather than the other figures.
        const Eye own = eye_opening(data_groups.at(rank), ui);
        if (!(own.width_ui > 0)) {
            closed = true;
            continue;
        }
        const auto reach = strobe_reach(own, mean(phases), (table(0) - table(code)) / ui, (table(full_code) - table(code)) / ui);
        out.set(prefix + "dqs_code0_margin_ui", reach.code0_margin_ui);
        out.set(prefix + "dqs_full_margin_ui", reach.full_margin_ui);
        code0_margin = std::min(code0_margin, reach.code0_margin_ui);
        full_margin = std::min(full_margin, reach.full_margin_ui);
    }
    if (!closed) {
        out.set("dqs_code0_margin_ui", code0_margin);
        out.set("dqs_full_margin_ui", full_margin);
    }
    return out;
}

}  // namespace taprill
