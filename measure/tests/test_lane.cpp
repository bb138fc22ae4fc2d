#include <algorithm>
#include <array>
#include <fstream>
#include <iomanip>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "taprill/analysis.hpp"

using namespace taprill;

namespace {

constexpr double ps = 1e-12, tck = 1250 * ps, ui = tck / 2, vdd = 1.2;

// A level that steps in 4 ps ramps, passing `pivot` (by default the middle) at the step's time.
class Track {
public:
    explicit Track(double level) : initial_(level), level_(level) {}

    void step(double t, double level) { step(t, level, 0.5 * (level_ + level)); }
    void step(double t, double level, double pivot)
    {
        if (level == level_)
            return;
        points_.push_back({t - 2 * ps, level_});
        points_.push_back({t, pivot});
        points_.push_back({t + 2 * ps, level});
        level_ = level;
    }
    void pulse(double from, double to, double level)
    {
        const double base = level_;
        step(from, level);
        step(to, base);
    }

    double at(double t) const
    {
        if (points_.empty() || t <= points_.front().first)
            return initial_;
        if (t >= points_.back().first)
            return points_.back().second;
        const auto upper = std::upper_bound(points_.begin(), points_.end(), std::pair{t, std::numeric_limits<double>::infinity()});
        const auto lower = upper - 1;
        return lower->second + (t - lower->first) / (upper->first - lower->first) * (upper->second - lower->second);
    }
    const std::vector<std::pair<double, double>>& points() const { return points_; }

private:
    double initial_;
    double level_;
    std::vector<std::pair<double, double>> points_;
};

// What the lane did with one read: slicer input levels, sampling phases and faults.
struct Burst {
    int rank = 0;
    double high = 0.2, low = -0.2;       // V at the slicer input
    double rise_phase = 0, fall_phase = 0;  // UI from the bit centre
    int wrong_bit = -1;                   // a bit of a rise word read wrong
    bool lost_fall_word = false;          // the second fall word never written
    bool bad_flag = false;                // the second rise word flagged as a burst's first
    int missing = 0;                      // pulses on missing
};

const std::array<int, 128> pattern = [] {
    std::array<int, 128> bits{};
    unsigned state = 0x7f;
    for (auto& bit : bits) {
        bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
    }
    return bits;
}();

struct Piece {
    std::string waves_text, sent_text;
    WaveTable waves;
    Record sent;
};

// Reads 10 tCK apart from 24 tCK, the far rank 800 ps later, bits of `pattern` from `first`.
// At the receiver the strobe reaches the gate 500 ps after the DRAM sends it and the pad 300 ps
// after, the data reach the slicer 60 ps after the strobe and leave the pad 100 ps (rank 0) or
// 150 ps (rank 1) before.
Piece lane_run(const std::vector<Burst>& bursts, int first, const std::string& name, double tck_ps = 1250)
{
    std::map<std::string, Track> tracks;
    for (const char* zero : {"dqs_rx", "dqs_t", "clk", "clkb", "rwclk", "fwclk", "missing", "diff", "rfirst", "ffirst"})
        tracks.emplace(zero, Track(0));
    for (int j = 0; j < 4; ++j)
        for (const char* side : {"rq", "fq"})
            tracks.emplace(side + std::to_string(j), Track(0));
    tracks.emplace("dqs_c", Track(vdd));
    tracks.emplace("dq", Track(0.9));
    tracks.emplace("vref", Track(0.6));
    tracks.emplace("idd", Track(2e-3));
    tracks.emplace("iref", Track(1e-3));

    std::ostringstream sent;
    sent << std::setprecision(17) << "bursts = " << bursts.size() << "\ntck_ps = " << tck_ps << "\ncl_tck = 8\nvdd = 1.2\nvddq = 1.2\n";
    double last = 0;
    for (std::size_t i = 0; i < bursts.size(); ++i) {
        const auto& burst = bursts[i];
        const double command = (24 + 10 * static_cast<double>(i)) * tck;
        const double edge0 = command + 9 * tck + (burst.rank == 1 ? 800 * ps : 0);
        std::array<int, 16> bits{};
        std::copy_n(pattern.begin() + first + 16 * i, 16, bits.begin());
        const std::string prefix = "burst" + std::to_string(i) + "_";
        sent << prefix << "rank = " << burst.rank << '\n' << prefix << "command_ps = " << command / ps << '\n'
             << prefix << "edge0_ps = " << edge0 / ps << '\n' << prefix << "bits =";
        for (int bit : bits)
            sent << ' ' << bit;
        sent << '\n';

        // strobe at the gate input and at the pad
        for (int e = -2; e < 16; ++e) {
            const bool rise = e % 2 == 0;
            tracks.at("dqs_rx").step(edge0 + 500 * ps + e * ui, rise ? vdd : 0);
            tracks.at("dqs_t").step(edge0 + 300 * ps + e * ui, rise ? vdd : 0);
            tracks.at("dqs_c").step(edge0 + 300 * ps + e * ui, rise ? 0 : vdd);
        }

        // data at the slicer input, crossing zero on the bit boundaries, and at the pad
        const double start = edge0 + 560 * ps;
        const double path = burst.rank == 1 ? 150 * ps : 100 * ps;
        auto& diff = tracks.at("diff");
        for (int k = 0; k < 16; ++k) {
            const double level = bits[k] ? burst.high : burst.low;
            const double before = diff.at(start + k * ui - 3 * ps);
            diff.step(start + k * ui, level, before * level < 0 ? 0 : 0.5 * (before + level));
            tracks.at("dq").step(start + k * ui - path, bits[k] ? 0.9 : 0.3);
        }

        // sampling clocks, then two words on each side
        for (int m = 0; m < 9; ++m) {
            const double rise = start + (2 * m + 0.5 + burst.rise_phase) * ui, fall = start + (2 * m + 1.5 + burst.fall_phase) * ui;
            tracks.at("clk").pulse(rise, rise + 150 * ps, vdd);
            tracks.at("clkb").pulse(fall, fall + 150 * ps, vdd);
        }
        for (int word = 0; word < 2; ++word)
            for (int side = 0; side < 2; ++side) {
                const std::string pin = side == 0 ? "r" : "f";
                const double from = start + (9 + 8 * word + side) * ui;
                for (int j = 0; j < 4; ++j) {
                    const int bit = 8 * word + 2 * j + side;
                    tracks.at(pin + "q" + std::to_string(j)).step(from - 0.5 * ui, (bits[bit] != (bit == burst.wrong_bit)) * vdd);
                }
                tracks.at(pin + "first").step(from - 0.5 * ui, (word == 0 || (side == 0 && burst.bad_flag)) * vdd);
                if (!(side == 1 && word == 1 && burst.lost_fall_word))
                    tracks.at(pin + "wclk").pulse(from, from + ui, vdd);
            }
        for (int n = 0; n < burst.missing; ++n)
            tracks.at("missing").pulse(edge0 + (3 + n) * 1e-9, edge0 + (3.2 + n) * 1e-9, vdd);

        // 5 mA over the burst's bits on 2 mA of bias
        tracks.at("idd").step(start, 7e-3);
        tracks.at("idd").step(start + 16 * ui, 2e-3);
        last = edge0;
    }

    // every column on every breakpoint of every track, so that each is exact
    std::vector<double> times{0, last + 15e-9};
    for (const auto& [column, track] : tracks)
        for (const auto& point : track.points())
            times.push_back(point.first);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    const std::vector<std::string> columns{"dq",   "vref", "ctle_p", "ctle_n", "dqs_t", "dqs_c",  "dqs_rx",  "clk", "clkb",
                                           "rq0",  "rq1",  "rq2",    "rq3",    "rwclk", "rfirst", "fq0",     "fq1", "fq2",
                                           "fq3",  "fwclk", "ffirst", "missing", "idd",  "iref"};
    std::ostringstream waves;
    waves << std::setprecision(17) << "time";
    for (const auto& column : columns)
        waves << ' ' << column;
    waves << '\n';
    for (double t : times) {
        waves << t;
        const double diff = tracks.at("diff").at(t);
        for (const auto& column : columns)
            waves << ' '
                  << (column == "ctle_p"   ? 0.6 + diff / 2
                      : column == "ctle_n" ? 0.6 - diff / 2
                                           : tracks.at(column).at(t));
        waves << '\n';
    }
    return {waves.str(), sent.str(), WaveTable::parse(waves.str(), name + " waves"), Record::parse(sent.str(), name + " sent")};
}

// Eight reads, ranks 0 1 0 1 ...; the lowest 1 and the highest 0 of each rank come from different halves.
std::vector<Burst> eight()
{
    std::vector<Burst> bursts(8);
    const double high[8] = {0.20, 0.10, 0.22, 0.14, 0.21, 0.13, 0.21, 0.15};
    const double low[8] = {-0.20, -0.12, -0.18, -0.15, -0.17, -0.06, -0.20, -0.09};
    const double rise[8] = {0.10, -0.05, 0.04, -0.07, 0.06, -0.05, 0.04, -0.07};
    const double fall[8] = {-0.02, 0.03, -0.02, 0.03, -0.02, 0.03, -0.02, 0.05};
    for (int i = 0; i < 8; ++i)
        bursts[i] = {i % 2, high[i], low[i], rise[i], fall[i]};
    bursts[2].wrong_bit = 4;
    bursts[5].lost_fall_word = true;
    bursts[6].bad_flag = true;
    bursts[1].missing = 1;
    bursts[4].missing = 2;
    return bursts;
}

Record codes()
{
    return Record::parse("trip_rise_at_code_mv = 4\ntrip_fall_at_code_mv = 2\ngap_tck = 10\ntccd = 4\nrank0_dqs_code = 51\nrank1_dqs_code = 102\n",
                         "codes");
}

// the line's delay is 110 ps at code 0, 210 ps at 51, 310 ps at 102 and 610 ps at 255
Record characterisation()
{
    return Record::parse("strobe_code = 0 255\nstrobe_rise_ps = 100 600\nstrobe_fall_ps = 120 620\n", "characterisation");
}

// the figures that do not depend on how the reads are split into runs
void check_common(const Record& out)
{
    CHECK_NEAR(out.number("errors"), 9, 0);
    CHECK_NEAR(out.number("bits"), 128, 0);
    CHECK_NEAR(out.number("lost_words"), 1, 0);
    CHECK_NEAR(out.number("flag_errors"), 1, 0);
    CHECK_NEAR(out.number("missing_events"), 3, 0);
    CHECK_NEAR(out.number("far_eye_mv"), 160, 1e-6);
    CHECK_NEAR(out.number("far_eye_ui"), 1, 1e-12);
    CHECK_NEAR(out.number("far_eye_centre_offset_mv"), 17, 1e-6);
    CHECK_NEAR(out.number("rank0_eye_mv"), 370, 1e-6);
    CHECK_NEAR(out.number("rank1_eye_mv"), 160, 1e-6);
    CHECK_NEAR(out.number("gap_over_base_tck"), 6, 0);
    CHECK_NEAR(out.number("rank1_bit0_phase_ui"), -0.06, 1e-9);
    CHECK_NEAR(out.number("rank0_bit1_phase_ui"), -0.02, 1e-9);
    CHECK_NEAR(out.number("rank1_bit1_phase_ui"), 0.035, 1e-9);
    CHECK_NEAR(out.number("rank0_data_phase_ui"), 0.02, 1e-9);
    CHECK_NEAR(out.number("rank1_data_phase_ui"), -0.0125, 1e-9);
    CHECK_NEAR(out.number("rank0_data_phase_min_ui"), -0.02, 1e-9);
    CHECK_NEAR(out.number("rank0_data_phase_max_ui"), 0.10, 1e-9);
    CHECK_NEAR(out.number("rank1_data_phase_min_ui"), -0.07, 1e-9);
    CHECK_NEAR(out.number("rank1_data_phase_max_ui"), 0.05, 1e-9);

    // strobe pad to sampling edge 260 ps + 2.5 UI + the phase, less the DQ path
    CHECK_NEAR(out.number("rank0_dq_path_ps"), 100, 1e-6);
    CHECK_NEAR(out.number("rank1_dq_path_ps"), 150, 1e-6);
    CHECK_NEAR(out.number("rank0_latency_ui"), 2.776, 1e-9);
    CHECK_NEAR(out.number("rank1_latency_ui"), 2.6635, 1e-9);
    CHECK_NEAR(out.number("rank0_latency_code0_ui"), 2.616, 1e-9);
    CHECK_NEAR(out.number("rank0_latency_full_ui"), 3.416, 1e-9);
    CHECK_NEAR(out.number("rank1_latency_code0_ui"), 2.3435, 1e-9);
    CHECK_NEAR(out.number("rank1_latency_full_ui"), 3.1435, 1e-9);

    // both eyes open across the whole UI
    CHECK_NEAR(out.number("rank0_dqs_code0_margin_ui"), -0.36, 1e-9);
    CHECK_NEAR(out.number("rank0_dqs_full_margin_ui"), 0.16, 1e-9);
    CHECK_NEAR(out.number("rank1_dqs_code0_margin_ui"), -0.1675, 1e-9);
    CHECK_NEAR(out.number("rank1_dqs_full_margin_ui"), -0.0325, 1e-9);
    CHECK_NEAR(out.number("dqs_code0_margin_ui"), -0.36, 1e-9);
    CHECK_NEAR(out.number("dqs_full_margin_ui"), -0.0325, 1e-9);
}

}  // namespace

TEST_CASE("lane figures of one run of eight reads")
{
    const auto run = lane_run(eight(), 0, "whole");
    const auto out = analyse_lane(run.waves, run.sent, codes(), characterisation());
    check_common(out);
    CHECK_NEAR(out.number("idle_bit0_phase_ui"), 0.10, 1e-9);

    // rank 0 at a switch: bursts 2, 4 and 6, the first burst follows the idle bus
    CHECK_NEAR(out.number("rank0_bit0_phase_ui"), (0.04 + 0.06 + 0.04) / 3, 1e-9);

    // 1.2 V on 2 mA and 1 mA over 103.3 ns from the first preamble, and 5 mA over 8 bursts of 10 ns
    CHECK_NEAR(out.number("energy_pj"), (1.2 * (2e-3 * 103.3e-9 + 8 * 5e-3 * 10e-9) + 1.2 * 1e-3 * 103.3e-9) / 128 * 1e12, 1e-9);
    CHECK_NEAR(out.number("energy_pj"), 6.6553125, 1e-9);
}

TEST_CASE("lane figures of two runs of four reads match one run of eight, in either order")
{
    const auto whole = lane_run(eight(), 0, "whole");
    const auto reads = eight();
    const auto first = lane_run({reads.begin(), reads.begin() + 4}, 0, "first");
    const auto second = lane_run({reads.begin() + 4, reads.end()}, 64, "second");
    auto single = analyse_lane(whole.waves, whole.sent, codes(), characterisation());
    for (const auto& pieces : {std::vector<LanePiece>{{first.waves, first.sent}, {second.waves, second.sent}},
                               std::vector<LanePiece>{{second.waves, second.sent}, {first.waves, first.sent}}}) {
        auto out = analyse_lane(pieces, codes(), characterisation());
        check_common(out);

        // Each run opens after an idle bus and has its own 53.3 ns window of bias, so
        // bursts 0 and 4 count after idle (the worst, 0.10 against 0.06, in either order)
        // and rank 0 switches only in bursts 2 and 6.
        CHECK_NEAR(out.number("idle_bit0_phase_ui"), 0.10, 1e-9);
        CHECK_NEAR(out.number("rank0_bit0_phase_ui"), 0.04, 1e-9);
        CHECK_NEAR(out.number("energy_pj"), 6.748125, 1e-9);
        for (auto* figures : {&out, &single}) {
            figures->set("idle_bit0_phase_ui", 0.0);
            figures->set("rank0_bit0_phase_ui", 0.0);
            figures->set("energy_pj", 0.0);
        }
        CHECK(out.text() == single.text());
    }

    // each half alone sees the milder eye of its own bursts
    const auto half = analyse_lane(first.waves, first.sent, codes(), characterisation());
    CHECK_NEAR(half.number("far_eye_mv"), 220, 1e-6);
    CHECK_NEAR(half.number("rank0_eye_mv"), 380, 1e-6);
    CHECK_NEAR(half.number("energy_pj"), (1.2 * (2e-3 * 53.3e-9 + 4 * 5e-3 * 10e-9) + 1.2 * 1e-3 * 53.3e-9) / 64 * 1e12, 1e-9);
}

TEST_CASE("lane runs that differ in tCK, or lack a column, fail")
{
    const auto reads = eight();
    const auto first = lane_run({reads.begin(), reads.begin() + 4}, 0, "first");
    const auto other = lane_run({reads.begin() + 4, reads.end()}, 64, "other", 1000);
    CHECK_THROWS(analyse_lane({{first.waves, first.sent}, {other.waves, other.sent}}, codes(), characterisation()), "tck_ps");

    auto text = first.sent.text();
    text.replace(text.find("vddq = 1.2"), 10, "vddq = 1.1");
    const auto low_supply = Record::parse(text, "low supply");
    CHECK_THROWS(analyse_lane({{first.waves, first.sent}, {first.waves, low_supply}}, codes(), characterisation()), "vddq");

    CHECK_THROWS(analyse_lane(std::vector<LanePiece>{}, codes(), characterisation()), "no lane run");
    const auto bare = WaveTable::parse("time dq\n0 0\n1e-6 0\n", "bare");
    CHECK_THROWS(analyse_lane({{first.waves, first.sent}, {bare, first.sent}}, codes(), characterisation()), "bare: no vector");
}

// With a folder, the runs above go there as files for the command-line test instead.
int main(int argc, char** argv)
{
    if (argc == 1)
        return check::run();
    const std::string folder = argv[1];
    const auto reads = eight();
    const std::vector<std::pair<std::string, Piece>> runs{{"whole", lane_run(reads, 0, "whole")},
                                                          {"first", lane_run({reads.begin(), reads.begin() + 4}, 0, "first")},
                                                          {"second", lane_run({reads.begin() + 4, reads.end()}, 64, "second")}};
    for (const auto& [name, run] : runs) {
        std::ofstream(folder + "/" + name + "_waves.txt") << run.waves_text;
        std::ofstream(folder + "/" + name + "_sent.txt") << run.sent_text;
    }
    codes().write(folder + "/codes.txt");
    characterisation().write(folder + "/characterisation.txt");
    return 0;
}

TEST_CASE("the idle figure of two runs keeps the sign of the worse first burst")
{
    auto reads = eight();
    reads[4].rise_phase = -0.12;
    const auto first = lane_run({reads.begin(), reads.begin() + 4}, 0, "first");
    const auto second = lane_run({reads.begin() + 4, reads.end()}, 64, "second");
    for (const auto& pieces : {std::vector<LanePiece>{{first.waves, first.sent}, {second.waves, second.sent}},
                               std::vector<LanePiece>{{second.waves, second.sent}, {first.waves, first.sent}}})
        CHECK_NEAR(analyse_lane(pieces, codes(), characterisation()).number("idle_bit0_phase_ui"), -0.12, 1e-9);
}
