#include <cmath>
#include <string>

#include "check.hpp"
#include "taprill/reference.hpp"

using taprill::Characterisation;
using taprill::Record;

namespace {

std::string list(int count, double first, double step)
{
    std::string text;
    for (int i = 0; i < count; ++i)
        text += " " + std::to_string(first + i * step);
    return text;
}

// Two ranks with linear tables, so that every code has a worked answer.
std::string synthetic()
{
    std::string text = "tck_ps = 1250\nvddq = 1.2\n";
    text += "strobe_code = 0 128 255\nstrobe_rise_ps = 500 1140 1775\nstrobe_fall_ps = 500 1140 1775\n";
    text += "strobe_first_ps = 500 1140 1775\n";
    text += "first_trim_ps =" + list(16, 0, 16) + "\n";
    text += "gate_code = 0 256 511\ngate_fine_ps = 300 2348 4388\ngate_n0 = 2\ngate_td_ps = 100\n";
    text += "gate_open_ps = 150\ngate_close_ps = 250\n";
    text += "trip_rise_mv =";
    for (int code = 0; code < 64; ++code)
        text += code == 37 ? " -0.5" : code == 2 ? " 0.7" : " " + std::to_string(10.0 + code);
    text += "\ntrip_fall_mv =";
    for (int code = 0; code < 64; ++code)
        text += code == 5 ? " 0.3" : code == 40 ? " -0.4" : " " + std::to_string(-10.0 - code);
    text += "\nvref_ratio =" + list(64, 0.64, 0.24 / 63) + "\nranks = 2\n";
    // rank 0: data edge 0 at 13350 ps, bit centres 1500 ps after the edge two before
    text += "rank0_preamble_idle_ps = 12000\nrank0_preamble_alt_ps = 12040\n";
    text += "rank0_edge_ps =" + list(16, 13350, 625) + "\nrank0_centre_ps =" + list(16, 13350 + 1500 - 1250, 625) + "\n";
    text += "rank0_high_v = 1.10\nrank0_low_v = 0.72\n";
    text += "rank1_preamble_idle_ps = 12900\n";
    text += "rank1_edge_ps =" + list(16, 14250, 625) + "\nrank1_centre_ps =" + list(16, 14250 + 1250 - 1250, 625) + "\n";
    text += "rank1_high_v = 1.05\nrank1_low_v = 0.80\n";
    return text;
}

}  // namespace

TEST_CASE("gap: baseline, spread rounded up, guard, never under tccd + 2")
{
    taprill::Settings settings;
    CHECK(taprill::rank_gap(0.72, settings) == 10);
    CHECK(taprill::rank_gap(1.5, settings) == 11);
    CHECK(taprill::rank_gap(1.0, settings) == 10);
    // equal ranks: 8 + 0 + 1 would put the second preamble on the first postamble
    CHECK(taprill::rank_gap(0.0, settings) == 10);
    settings.guard = 3;
    CHECK(taprill::rank_gap(0.0, settings) == 11);
    CHECK_THROWS(taprill::rank_gap(-0.1, settings), "zero or more");
}

TEST_CASE("best trim picks the trip point nearest zero, either order")
{
    std::vector<double> trip(64, 20.0);
    trip[3] = -1.0;
    trip[50] = 2.0;
    CHECK(taprill::best_trim(trip) == 3);
    trip[3] = 2.0;
    trip[50] = -1.0;
    CHECK(taprill::best_trim(trip) == 50);
    CHECK_THROWS(taprill::best_trim(std::vector<double>(10, 0.0)), "64 codes");
}

TEST_CASE("code table interpolates and inverts")
{
    const taprill::CodeTable table{{0, 16, 32}, {100, 260, 300}};
    CHECK_NEAR(table.at(8), 180, 1e-9);
    CHECK_NEAR(table.at(24), 280, 1e-9);
    CHECK_NEAR(table.code_for(280), 24, 1e-9);
    CHECK_THROWS(table.at(40), "outside");
    CHECK_THROWS(table.code_for(99), "outside");
}

TEST_CASE("reference codes on linear tables")
{
    const auto measured = Characterisation::from(Record::parse(synthetic(), "synthetic"));
    const auto codes = taprill::reference_codes(measured, {});
    CHECK(codes.ranks.size() == 2);
    CHECK_NEAR(codes.cpt, 156.25, 1e-9);
    // training places the gates 0.4 tCK before edge -2 (codes 5/138 and 6/94), which sets the gap
    CHECK_NEAR(codes.ranks[0].position_tck, 5 + 138 / 156.25, 1e-9);
    CHECK_NEAR(codes.ranks[1].position_tck, 6 + 94 / 156.25, 1e-9);
    CHECK_NEAR(codes.delta_tck, 6 + 94 / 156.25 - 5 - 138 / 156.25, 1e-9);
    CHECK(codes.gap_tck == 10 && codes.guard_raised == 0);
    // then each gate moves to the middle of its window at the read switch: rank 0 between
    // rank 1's close (11375 ps) and its own early edge -2 less the opening time (11850 ps)
    CHECK(codes.ranks[0].coarse == 5 && codes.ranks[0].gate_code == 152);
    CHECK_NEAR(codes.ranks[0].open_late_ps, 11616, 1e-6);
    CHECK_NEAR(codes.ranks[0].gate_margin_ps, 234, 1e-6);
    CHECK(codes.ranks[1].coarse == 6 && codes.ranks[1].gate_code == 52);
    CHECK_NEAR(codes.ranks[1].gate_margin_ps, 684, 1e-6);
    CHECK(codes.ranks[0].dqs_code == 200);
    CHECK(codes.ranks[1].dqs_code == 150);
    CHECK_NEAR(codes.ranks[0].sample_error_ps, 0, 1e-6);
    // bit 0 needs 100 ps after idle and 60 ps after the other rank: the trim takes 80 ps
    CHECK(codes.ranks[0].first_code == 5);
    CHECK_NEAR(codes.ranks[0].bit0_idle_ps, -20, 1e-6);
    CHECK_NEAR(codes.ranks[0].bit0_alt_ps, 20, 1e-6);
    CHECK(codes.vref_code == 34);
    CHECK(codes.trim_rise == 37);
    CHECK(codes.trim_fall == 5);
}

TEST_CASE("a narrow gate window raises the guard")
{
    auto text = synthetic();
    text.replace(text.find("gate_close_ps = 250"), 19, "gate_close_ps = 700");
    const auto codes = taprill::reference_codes(Characterisation::from(Record::parse(text, "slow close")), {});
    // rank 0's window is 11850 - 11825 = 25 ps at 10 tCK; one more tCK opens it to 925 ps
    CHECK(codes.guard_raised == 1 && codes.gap_tck == 11);
    CHECK_NEAR(codes.ranks[0].gate_margin_ps, 462.5, 8);
    text.replace(text.find("gate_close_ps = 700"), 19, "gate_close_ps = 9000");
    CHECK_THROWS(taprill::reference_codes(Characterisation::from(Record::parse(text, "stuck")), {}), "after raising the guard 3 times");
}

TEST_CASE("the gate that cannot open early enough is refused")
{
    auto text = synthetic();
    text.replace(text.find("rank0_preamble_idle_ps = 12000"), 30, "rank0_preamble_idle_ps = 4000 ");
    const auto measured = Characterisation::from(Record::parse(text, "early"));
    CHECK_THROWS(taprill::reference_codes(measured, {}), "cannot open as early as");
}

TEST_CASE("missing or garbled characterisation fails with its name")
{
    auto text = synthetic();
    text.replace(text.find("strobe_fall_ps"), 14, "strobe_flal_ps");
    CHECK_THROWS(Characterisation::from(Record::parse(text, "missing")), "no entry strobe_fall_ps");
    CHECK_THROWS(Record::parse("tck_ps = 1250\nvddq 1.2\n", "garbled"), "garbled:2");
    CHECK_THROWS(Characterisation::from(Record::parse("tck_ps = fast\n", "word")), "not a finite number");
    auto falling = synthetic();
    falling.replace(falling.find("gate_fine_ps = 300 2348 4388"), 28, "gate_fine_ps = 300 2348 2000");
    CHECK_THROWS(taprill::reference_codes(Characterisation::from(Record::parse(falling, "falling")), {}), "does not rise");
}

TEST_MAIN()
