#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "taprill/analysis.hpp"
#include "taprill/delay.hpp"

using taprill::Record;
using taprill::WaveTable;

namespace {

// A table slice as analyse_table writes it: rise = base + step * code, fall 3 ps later.
Record slice(int first, int last, double base, double step)
{
    std::ostringstream codes, rise, fall;
    codes << "dqs_code =";
    rise << "dqs_rise_ps =";
    fall << "dqs_fall_ps =";
    for (int code = first; code <= last; ++code) {
        codes << ' ' << code;
        rise << ' ' << base + step * code;
        fall << ' ' << base + 3 + step * code;
    }
    return Record::parse(codes.str() + "\n" + rise.str() + "\n" + fall.str() + "\n", "slice");
}

}  // namespace

TEST_CASE("line figures from slices in any order")
{
    // 10 ps a code; the slices arrive out of order
    const auto out = taprill::analyse_line({slice(4, 7, 500, 10), slice(0, 3, 500, 10)}, "dqs", 8);
    CHECK_NEAR(out.number("dqs_range_ns"), 0.07, 1e-9);
    CHECK_NEAR(out.number("dqs_step_ps"), 10, 1e-9);
    CHECK(out.number("dqs_reversals") == 0);
    CHECK_NEAR(out.number("dqs_code0_ps"), 501.5, 1e-9);
    CHECK_NEAR(out.number("dqs_full_ps"), 571.5, 1e-9);
}

TEST_CASE("line counts a reversal of either edge and takes the largest step")
{
    // code 5's rise falls back by 2 ps: one reversal, and the step into code 6 is 22 ps
    auto text = slice(0, 7, 500, 10).text();
    text.replace(text.find(" 550"), 4, " 538");
    auto out = taprill::analyse_line({Record::parse(text, "rise")}, "dqs", 8);
    CHECK(out.number("dqs_reversals") == 1);
    CHECK_NEAR(out.number("dqs_step_ps"), 22, 1e-9);

    // the same on the fall edge, and a larger step earlier on the rise edge
    text = slice(0, 7, 500, 10).text();
    text.replace(text.find(" 553"), 4, " 541");
    text.replace(text.find(" 520"), 4, " 535");
    out = taprill::analyse_line({Record::parse(text, "fall")}, "dqs", 8);
    CHECK(out.number("dqs_reversals") == 2);
    CHECK_NEAR(out.number("dqs_step_ps"), 25, 1e-9);

    // an equal delay is a reversal too
    text = slice(0, 3, 500, 10).text();
    text.replace(text.find(" 510"), 4, " 500");
    CHECK(taprill::analyse_line({Record::parse(text, "flat")}, "dqs", 4).number("dqs_reversals") == 1);
}

TEST_CASE("line refuses missing, repeated and foreign codes")
{
    CHECK_THROWS(taprill::analyse_line({slice(0, 3, 500, 10)}, "dqs", 8), "code 4 is missing");
    CHECK_THROWS(taprill::analyse_line({slice(0, 4, 500, 10), slice(4, 7, 500, 10)}, "dqs", 8), "given twice");
    CHECK_THROWS(taprill::analyse_line({slice(0, 8, 500, 10)}, "dqs", 8), "not a code");
    CHECK_THROWS(taprill::analyse_line({slice(0, 7, 500, 10)}, "gate", 8), "no entry gate_code");
    auto text = slice(0, 7, 500, 10).text();
    text.replace(text.find(" 520"), 4, " abc");
    CHECK_THROWS(taprill::analyse_line({Record::parse(text, "garbled")}, "dqs", 8), "not a finite number");
}

TEST_CASE("burst: first edge, code switch in flight and power")
{
    // input: a burst of 18 edges from 1 ns at 625 ps, singles at 20, 30 and 40 ns
    std::vector<double> in, out;
    for (int k = 0; k < 18; ++k) {
        in.push_back(1e-9 + k * 625e-12);
        out.push_back(in.back() + (k == 0 ? 1.1e-9 : 1.0e-9));  // first edge 100 ps late
    }
    const double shifts[3][2] = {{0, 0}, {-30e-12, 12e-12}, {6e-12, 6e-12}};
    for (int s = 0; s < 3; ++s)
        for (int k = 0; k < 2; ++k) {
            in.push_back((20 + 10 * s) * 1e-9 + k * 625e-12);
            out.push_back(in.back() + 1.2e-9 + shifts[s][k]);
        }
    std::ostringstream text;
    text << " time in out idd\n";
    const auto level = [](const std::vector<double>& edges, double t) {
        double v = 0;
        for (std::size_t k = 0; k < edges.size(); ++k)
            if (t >= edges[k])
                v = k % 2 == 0 ? 1.2 : 0;
        return v;
    };
    for (double t = 0; t <= 45e-9; t += 2e-12)
        text << ' ' << t << ' ' << level(in, t) << ' ' << level(out, t) << ' ' << 1e-3 << '\n';
    const auto waves = WaveTable::parse(text.str(), "burst");
    const auto plan = Record::parse("vdd = 1.2\nspacing_ps = 625\nburst_ps = 1000\nsingle_ps = 20000 30000 40000\n"
                                    "power_from_ps = 5000\npower_to_ps = 10000\n", "plan");
    const auto figures = taprill::analyse_burst(waves, plan);
    CHECK_NEAR(figures.number("first_edge_ps"), 100, 2);
    CHECK_NEAR(figures.number("switch_shift_ps"), -30, 2);
    CHECK_NEAR(figures.number("old_code_ps"), 1200, 2);
    CHECK_NEAR(figures.number("new_code_ps"), 1206, 2);
    CHECK_NEAR(figures.number("power_mw"), 1.2, 1e-6);

    // the larger shift is taken whichever edge carries it
    for (std::size_t i = 0; i < out.size(); ++i)
        if (std::fabs(in[i] - 30e-9) < 1e-12)
            out[i] += 20e-12, out[i + 1] += 60e-12;
    std::ostringstream again;
    again << " time in out idd\n";
    for (double t = 0; t <= 45e-9; t += 2e-12)
        again << ' ' << t << ' ' << level(in, t) << ' ' << level(out, t) << ' ' << 1e-3 << '\n';
    CHECK_NEAR(taprill::analyse_burst(WaveTable::parse(again.str(), "again"), plan).number("switch_shift_ps"), 72, 2);
}

TEST_CASE("burst fails when the line loses an edge")
{
    std::ostringstream text;
    text << " time in out idd\n";
    for (double t = 0; t <= 45e-9; t += 5e-12) {
        const double in = (t > 1e-9 && t < 1.3125e-9) ? 1.2 : 0;
        text << ' ' << t << ' ' << in << ' ' << 0 << ' ' << 1e-3 << '\n';
    }
    const auto plan = Record::parse("vdd = 1.2\nspacing_ps = 625\nburst_ps = 1000\nsingle_ps = 20000 30000 40000\n"
                                    "power_from_ps = 5000\npower_to_ps = 10000\n", "plan");
    CHECK_THROWS(taprill::analyse_burst(WaveTable::parse(text.str(), "lost"), plan), "burst input");
}

namespace {

// One burst with edge0 at 10 ns: each slicer clock rises `clock_delay` after its pad edge, the
// CTLE output follows each DQ crossing by 50 ps. `skip` drops the clock pulse of one edge, and
// `extra` adds a rise-clock pulse on edge 5.
std::string latency_run(double clock_delay, bool extra, int skip)
{
    const double ui = 625e-12, edge0 = 10e-9;
    std::vector<double> pad, rise, fall, dq;
    for (int e = -2; e < 16; ++e) {
        pad.push_back(edge0 + e * ui);
        if (e != skip)
            (e % 2 == 0 ? rise : fall).push_back(edge0 + e * ui + clock_delay);
        if (extra && e == 5)
            rise.push_back(edge0 + e * ui + clock_delay);
    }
    for (int b = 0; b < 16; b += 2)
        dq.push_back(edge0 + b * ui);
    auto count = [](const std::vector<double>& edges, double t) {
        int n = 0;
        for (double e : edges)
            n += t >= e;
        return n;
    };
    auto high = [](const std::vector<double>& edges, double t) {
        for (double e : edges)
            if (t >= e && t < e + 300e-12)
                return true;
        return false;
    };
    std::ostringstream text;
    text << " time dq vref ctle_p ctle_n dqs_t dqs_c clk clkb\n";
    for (double t = 5e-9; t <= 25e-9; t += 2e-12) {
        const bool strobe = count(pad, t) % 2 == 1;
        const bool bit = count(dq, t) % 2 == 1, late = count(dq, t - 50e-12) % 2 == 1;
        text << ' ' << t << ' ' << (bit ? 1.2 : 0.7) << ' ' << 0.95 << ' ' << (late ? 1.0 : 0.8) << ' ' << 0.9 << ' '
             << (strobe ? 1.1 : 0.8) << ' ' << (strobe ? 0.8 : 1.1) << ' ' << (high(rise, t) ? 1.2 : 0) << ' '
             << (high(fall, t) ? 1.2 : 0) << '\n';
    }
    return text.str();
}

}  // namespace

TEST_CASE("latency: pad to slicer clock less the DQ path")
{
    const auto sent = Record::parse("tck_ps = 1250\nvdd = 1.2\nbursts = 1\nburst0_edge0_ps = 10000\nburst0_dqs_code = 255\n", "sent");
    auto out = taprill::analyse_latency(WaveTable::parse(latency_run(1.5e-9, false, 99), "known"), sent);
    CHECK_NEAR(out.number("latency_code255_ui"), (1500 - 50) / 625.0, 0.005);
    CHECK_NEAR(out.number("dq_path_code255_ps"), 50, 1);
    out = taprill::analyse_latency(WaveTable::parse(latency_run(0.9e-9, false, 99), "short"), sent);
    CHECK_NEAR(out.number("latency_code255_ui"), (900 - 50) / 625.0, 0.005);

    // a clock that adds an edge inside the burst
    CHECK_THROWS(taprill::analyse_latency(WaveTable::parse(latency_run(1.5e-9, true, 99), "added"), sent), "skipped or added");
}

TEST_CASE("latency fails on a lost clock edge or a burst that is not there")
{
    const auto sent = Record::parse("tck_ps = 1250\nvdd = 1.2\nbursts = 1\nburst0_edge0_ps = 10000\nburst0_dqs_code = 0\n", "sent");
    CHECK_THROWS(taprill::analyse_latency(WaveTable::parse(latency_run(1.5e-9, false, 6), "lost"), sent), "fewer than 9");

    // the preamble pulse lost in the line: the clock that misses it is named with its count
    CHECK_THROWS(taprill::analyse_latency(WaveTable::parse(latency_run(1.5e-9, false, -2), "no preamble"), sent), "(8 rising on clk after");
    CHECK_THROWS(taprill::analyse_latency(WaveTable::parse(latency_run(1.5e-9, false, -1), "no preamble fall"), sent), "(8 rising on clkb after");
    const auto late = Record::parse("tck_ps = 1250\nvdd = 1.2\nbursts = 1\nburst0_edge0_ps = 40000\nburst0_dqs_code = 0\n", "late");
    CHECK_THROWS(taprill::analyse_latency(WaveTable::parse(latency_run(1.5e-9, false, 99), "known"), late), "fewer than 9");
    CHECK_THROWS(taprill::analyse_latency(WaveTable::parse(" time dq vref\n 0 1 1\n 1e-9 1 1\n", "columns"), sent), "");

    // a burst the gate never passed: the next burst's clock edges must not stand in for it
    const auto two = Record::parse("tck_ps = 1250\nvdd = 1.2\nbursts = 2\nburst0_edge0_ps = 2000\nburst0_dqs_code = 0\n"
                                   "burst1_edge0_ps = 10000\nburst1_dqs_code = 255\n", "two");
    CHECK_THROWS(taprill::analyse_latency(WaveTable::parse(latency_run(1.5e-9, false, 99), "one burst"), two), "next burst");
}

TEST_MAIN()

namespace {

// Two codes of a table run with their own idle times: a pulse a code, the output delayed
// by `rise` and `fall` (s).
std::string table_run(const std::vector<double>& pulses, const std::vector<double>& rise, const std::vector<double>& fall)
{
    std::vector<double> in, out;
    for (std::size_t i = 0; i < pulses.size(); ++i) {
        in.push_back(pulses[i]);
        in.push_back(pulses[i] + 625e-12);
        out.push_back(pulses[i] + rise[i]);
        out.push_back(pulses[i] + 625e-12 + fall[i]);
    }
    const auto level = [](const std::vector<double>& edges, double t) {
        double v = 0;
        for (std::size_t k = 0; k < edges.size(); ++k)
            if (t >= edges[k])
                v = k % 2 == 0 ? 1.2 : 0;
        return v;
    };
    std::ostringstream text;
    text << " time in out\n";
    for (double t = 0; t <= 12e-9; t += 2e-12)
        text << ' ' << t << ' ' << level(in, t) << ' ' << level(out, t) << '\n';
    return text.str();
}

const char* table_plan = "vdd = 1.2\nspacing_ps = 625\nedges = 2\nstart_ps = 1000\nidle_ps = 1000 3000\n"
                         "code_at_ps = 400 2400\nguard_ps = 300\ncodes = 0 255\n";

}  // namespace

TEST_CASE("table with an idle time for each code")
{
    // code 0 at 2 ns, code 255 at 2 + 1.25 + 3 = 6.25 ns; code 255 moves at 5.65 ns
    const auto plan = Record::parse(table_plan, "plan");
    auto out = taprill::analyse_table(WaveTable::parse(table_run({2e-9, 6.25e-9}, {1.1e-9, 3.1e-9}, {1.2e-9, 3.4e-9}), "known"), plan, "dqs");
    const auto rise = out.numbers("dqs_rise_ps", 2), fall = out.numbers("dqs_fall_ps", 2);
    CHECK_NEAR(rise[0], 1100, 2);
    CHECK_NEAR(fall[0], 1200, 2);
    CHECK_NEAR(rise[1], 3100, 2);
    CHECK_NEAR(fall[1], 3400, 2);

    // unequal delays in the other order
    out = taprill::analyse_table(WaveTable::parse(table_run({2e-9, 6.25e-9}, {1.3e-9, 2.9e-9}, {1.0e-9, 3.0e-9}), "swapped"), plan, "dqs");
    CHECK_NEAR(out.numbers("dqs_rise_ps", 2)[0], 1300, 2);
    CHECK_NEAR(out.numbers("dqs_fall_ps", 2)[0], 1000, 2);
    CHECK_NEAR(out.numbers("dqs_rise_ps", 2)[1], 2900, 2);
}

TEST_CASE("table fails when an edge is still in the line as the next code moves")
{
    // code 0's fall leaves at 2.625 + 2.9 = 5.525 ns, 125 ps before code 255 moves
    const auto plan = Record::parse(table_plan, "plan");
    CHECK_THROWS(taprill::analyse_table(WaveTable::parse(table_run({2e-9, 6.25e-9}, {1.1e-9, 3.1e-9}, {2.9e-9, 3.4e-9}), "late"), plan, "dqs"),
                 "closer than the guard");

    // an idle list of the wrong length, and a run with no output
    auto text = std::string(table_plan);
    text.replace(text.find("1000 3000"), 9, "1000 3000 500");
    CHECK_THROWS(taprill::analyse_table(WaveTable::parse(table_run({2e-9, 6.25e-9}, {1.1e-9, 3.1e-9}, {1.2e-9, 3.4e-9}), "known"),
                                        Record::parse(text, "plan"), "dqs"),
                 "one for each code");
    CHECK_THROWS(taprill::analyse_table(WaveTable::parse(table_run({2e-9, 6.25e-9}, {20e-9, 20e-9}, {20e-9, 20e-9}), "dead"), plan, "dqs"),
                 "lost edges");
}
