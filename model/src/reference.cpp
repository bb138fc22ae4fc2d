#include "taprill/reference.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace taprill {

namespace {

constexpr double slack = 1e-9;

void check_table(const CodeTable& table, const std::string& name)
{
    if (table.codes.size() < 2 || table.codes.size() != table.values.size())
        throw std::runtime_error(name + ": a table needs two or more codes, each with a value");
    for (std::size_t i = 1; i < table.codes.size(); ++i)
        if (!(table.codes[i] > table.codes[i - 1]))
            throw std::runtime_error(name + ": codes must rise");
}

void check_rising(const CodeTable& table, const std::string& name)
{
    check_table(table, name);
    for (std::size_t i = 1; i < table.values.size(); ++i)
        if (!(table.values[i] > table.values[i - 1]))
            throw std::runtime_error(name + ": the delay does not rise from code " + std::to_string(table.codes[i - 1]) + " to "
                                     + std::to_string(table.codes[i]));
}

CodeTable table_from(const Record& record, const std::string& codes, const std::string& values)
{
    CodeTable table{record.numbers(codes), {}};
    table.values = record.numbers(values, table.codes.size());
    check_table(table, values);
    return table;
}

template <std::size_t N>
std::array<double, N> fixed(const Record& record, const std::string& key)
{
    const auto values = record.numbers(key, N);
    std::array<double, N> out{};
    std::copy(values.begin(), values.end(), out.begin());
    return out;
}

}  // namespace

double CodeTable::at(double code) const
{
    if (code < codes.front() - slack || code > codes.back() + slack)
        throw std::out_of_range("code " + std::to_string(code) + " lies outside the table");
    const auto upper = std::upper_bound(codes.begin(), codes.end(), code);
    const std::size_t i = std::clamp<std::size_t>(upper - codes.begin(), 1, codes.size() - 1);
    const double share = (code - codes[i - 1]) / (codes[i] - codes[i - 1]);
    return values[i - 1] + share * (values[i] - values[i - 1]);
}

double CodeTable::code_for(double value) const
{
    if (value < values.front() - slack || value > values.back() + slack)
        throw std::out_of_range("value " + std::to_string(value) + " lies outside the table (" + std::to_string(values.front()) + " to "
                                + std::to_string(values.back()) + ")");
    const auto upper = std::upper_bound(values.begin(), values.end(), value);
    const std::size_t i = std::clamp<std::size_t>(upper - values.begin(), 1, values.size() - 1);
    const double share = (value - values[i - 1]) / (values[i] - values[i - 1]);
    return codes[i - 1] + share * (codes[i] - codes[i - 1]);
}

Characterisation Characterisation::from(const Record& record)
{
    Characterisation measured;
    measured.tck_ps = record.number("tck_ps");
    measured.vddq = record.number("vddq");
    measured.strobe_rise = table_from(record, "strobe_code", "strobe_rise_ps");
    measured.strobe_fall = table_from(record, "strobe_code", "strobe_fall_ps");
    measured.strobe_first = table_from(record, "strobe_code", "strobe_first_ps");
    measured.first_trim_ps = record.numbers("first_trim_ps", 16);
    measured.gate_fine = table_from(record, "gate_code", "gate_fine_ps");
    measured.gate_n0 = static_cast<int>(std::lround(record.number("gate_n0")));
    measured.gate_td_ps = record.number("gate_td_ps");
    measured.gate_open_ps = record.number("gate_open_ps");
    measured.gate_close_ps = record.number("gate_close_ps");
    measured.trip_rise_mv = record.numbers("trip_rise_mv", 64);
    measured.trip_fall_mv = record.numbers("trip_fall_mv", 64);
    measured.vref_ratio = record.numbers("vref_ratio", 64);
    const int ranks = static_cast<int>(std::lround(record.number("ranks")));
    if (ranks < 1 || ranks > 4)
        throw std::runtime_error(record.origin() + ": ranks must be 1 to 4");
    for (int r = 0; r < ranks; ++r) {
        const std::string prefix = "rank" + std::to_string(r) + "_";
        RankArrival rank;
        rank.preamble_idle_ps = record.number(prefix + "preamble_idle_ps");
        rank.preamble_alt_ps = record.has(prefix + "preamble_alt_ps") ? record.number(prefix + "preamble_alt_ps") : rank.preamble_idle_ps;
        rank.edge_ps = fixed<16>(record, prefix + "edge_ps");
        rank.centre_ps = fixed<16>(record, prefix + "centre_ps");
        rank.high_v = record.number(prefix + "high_v");
        rank.low_v = record.number(prefix + "low_v");
        measured.ranks.push_back(rank);
    }
    return measured;
}

int rank_gap(double delta_tck, const Settings& settings)
{
    if (!(delta_tck >= 0))
        throw std::invalid_argument("the rank spread must be zero or more");
    const int spread = static_cast<int>(std::ceil(delta_tck - slack));
    return std::max(settings.tccd + spread + settings.guard, settings.tccd + 2);
}

int best_trim(const std::vector<double>& trip_mv)
{
    if (trip_mv.size() != 64)
        throw std::invalid_argument("a trim table has 64 codes");
    int best = 0;
    for (int code = 1; code < 64; ++code)
        if (std::fabs(trip_mv[code]) < std::fabs(trip_mv[best]))
            best = code;
    return best;
}

Codes reference_codes(const Characterisation& measured, const Settings& settings)
{
    const double tck = measured.tck_ps;
    check_rising(measured.strobe_rise, "strobe_rise_ps");
    check_rising(measured.strobe_fall, "strobe_fall_ps");
    check_rising(measured.gate_fine, "gate_fine_ps");
    if (measured.ranks.empty())
        throw std::runtime_error("no rank was measured");
    check_rising(measured.strobe_first, "strobe_first_ps");
    if (measured.first_trim_ps.size() != 16 || measured.vref_ratio.size() != 64)
        throw std::runtime_error("the first-edge table needs 16 codes and the VREF table 64");
    Codes codes;

    // VREF: the common code that leaves the worst rank the widest margin
    double best_margin = -std::numeric_limits<double>::infinity();
    for (int code = 0; code < 64; ++code) {
        const double level = measured.vref_ratio[code] * measured.vddq;
        double margin = std::numeric_limits<double>::infinity();
        for (const auto& rank : measured.ranks)
            margin = std::min({margin, rank.high_v - level, level - rank.low_v});
        if (margin > best_margin) {
            best_margin = margin;
            codes.vref_code = code;
        }
    }
    codes.vref_margin_v = best_margin;

    // slicer trims
    codes.trim_rise = best_trim(measured.trip_rise_mv);
    codes.trim_fall = best_trim(measured.trip_fall_mv);
    codes.trip_rise_at_code_mv = measured.trip_rise_mv[codes.trim_rise];
    codes.trip_fall_at_code_mv = measured.trip_fall_mv[codes.trim_fall];
    codes.tccd = settings.tccd;

    // Gate training: each rank's gate placed gate_lead_tck before its edge -2, then the gap.
    const auto& fine = measured.gate_fine;
    codes.cpt = tck * (fine.codes.back() - fine.codes.front()) / (fine.last() - fine.first());
    auto place = [&](RankCodes& rank, double open_late) {
        int coarse = -1;
        for (int c = settings.coarse_max; c >= 0; --c)
            if ((1 + measured.gate_n0 + c) * tck + measured.gate_td_ps + fine.first() <= open_late) {
                coarse = c;
                break;
            }
        if (coarse < 0)
            throw std::runtime_error("the gate cannot open as early as " + std::to_string(open_late) + " ps after the command");
        const double base = (1 + measured.gate_n0 + coarse) * tck + measured.gate_td_ps;
        rank.coarse = coarse;
        rank.gate_code = static_cast<int>(std::lround(fine.code_for(open_late - base)));
        rank.open_late_ps = base + fine.at(rank.gate_code);
    };
    for (const auto& arrival : measured.ranks) {
        RankCodes rank;
        place(rank, arrival.preamble_idle_ps - settings.gate_lead_tck * tck);
        rank.position_tck = rank.coarse + rank.gate_code / codes.cpt;
        codes.ranks.push_back(rank);
    }
    codes.delta_tck = std::fabs(codes.ranks.back().position_tck - codes.ranks.front().position_tck);
    codes.gap_tck = rank_gap(codes.delta_tck, settings);

    // Read switch: a rank's gate must open after any read before it has closed its latch, and
    // before its own edge -2, which comes early after an idle bus. Each gate goes to the middle
    // of that window; a window too narrow raises the guard, as the verify step does.
    for (;;) {
        double narrowest = std::numeric_limits<double>::infinity();
        for (std::size_t b = 0; b < measured.ranks.size(); ++b) {
            const auto& own = measured.ranks[b];
            double closed = -std::numeric_limits<double>::infinity();
            for (std::size_t a = 0; a < measured.ranks.size(); ++a) {
                const int spacing = a == b ? settings.tccd + 2 : codes.gap_tck;
                closed = std::max(closed, measured.ranks[a].edge_ps[15] + measured.gate_close_ps - spacing * tck);
            }
            const double last_open = std::min(own.preamble_idle_ps, own.preamble_alt_ps) - measured.gate_open_ps;
            place(codes.ranks[b], 0.5 * (closed + last_open));
            codes.ranks[b].gate_margin_ps = std::min(codes.ranks[b].open_late_ps - closed, last_open - codes.ranks[b].open_late_ps);
            narrowest = std::min(narrowest, codes.ranks[b].gate_margin_ps);
        }
        if (narrowest >= settings.min_margin_tck * tck)
            break;
        if (codes.guard_raised == settings.guard_raises)
            throw std::runtime_error("the gate margin at a read switch is " + std::to_string(narrowest) + " ps after raising the guard "
                                     + std::to_string(settings.guard_raises) + " times");
        ++codes.guard_raised;
        ++codes.gap_tck;
    }

    // DQS code at the centre of the bit+2 eye, then the first-edge trim for bit 0
    const int dqs_max = static_cast<int>(measured.strobe_rise.codes.back());
    for (std::size_t r = 0; r < measured.ranks.size(); ++r) {
        const auto& arrival = measured.ranks[r];
        auto& rank = codes.ranks[r];
        double best = std::numeric_limits<double>::infinity();
        for (int code = 0; code <= dqs_max; ++code) {
            double sum = 0;
            for (int edge = 0; edge < 14; ++edge) {
                const auto& strobe = edge % 2 == 0 ? measured.strobe_rise : measured.strobe_fall;
                sum += arrival.edge_ps[edge] + strobe.at(code) - arrival.centre_ps[edge + 2];
            }
            const double error = sum / 14;
            if (std::fabs(error) < std::fabs(best)) {
                best = error;
                rank.dqs_code = code;
            }
        }
        rank.sample_error_ps = best;

        // Centre the trim between the bit-0 windows after idle and after the other rank.
        const double strobe = measured.strobe_first.at(rank.dqs_code);
        const double need_idle = arrival.centre_ps[0] - arrival.preamble_idle_ps - strobe;
        const double need_alt = arrival.centre_ps[0] - arrival.preamble_alt_ps - strobe;
        const double need = 0.5 * (need_idle + need_alt);
        for (int code = 1; code < 16; ++code)
            if (std::fabs(measured.first_trim_ps[code] - need) < std::fabs(measured.first_trim_ps[rank.first_code] - need))
                rank.first_code = code;
        rank.bit0_idle_ps = measured.first_trim_ps[rank.first_code] - need_idle;
        rank.bit0_alt_ps = measured.first_trim_ps[rank.first_code] - need_alt;
    }
    return codes;
}

Record Codes::record() const
{
    Record out;
    out.set("ranks", static_cast<double>(ranks.size()));
    out.set("vref_code", vref_code);
    out.set("vref_margin_v", vref_margin_v);
    out.set("trim_rise", trim_rise);
    out.set("trim_fall", trim_fall);
    out.set("cpt", cpt);
    out.set("delta_tck", delta_tck);
    out.set("gap_tck", gap_tck);
    out.set("guard_raised", guard_raised);
    out.set("tccd", tccd);
    out.set("trip_rise_at_code_mv", trip_rise_at_code_mv);
    out.set("trip_fall_at_code_mv", trip_fall_at_code_mv);
    for (std::size_t r = 0; r < ranks.size(); ++r) {
        const std::string prefix = "rank" + std::to_string(r) + "_";
        const auto& rank = ranks[r];
        out.set(prefix + "coarse", rank.coarse);
        out.set(prefix + "gate_code", rank.gate_code);
        out.set(prefix + "dqs_code", rank.dqs_code);
        out.set(prefix + "first_code", rank.first_code);
        out.set(prefix + "position_tck", rank.position_tck);
        out.set(prefix + "open_late_ps", rank.open_late_ps);
        out.set(prefix + "gate_margin_ps", rank.gate_margin_ps);
        out.set(prefix + "sample_error_ps", rank.sample_error_ps);
        out.set(prefix + "bit0_idle_ps", rank.bit0_idle_ps);
        out.set(prefix + "bit0_alt_ps", rank.bit0_alt_ps);
    }
    return out;
}

}  // namespace taprill
