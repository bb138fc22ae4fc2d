#include <string>
#include <vector>

#include "check.hpp"
#include "taprill/prbs.hpp"
#include "taprill/stimulus.hpp"

namespace {

taprill::Record codes()
{
    std::string text = "vref_code = 37\ntrim_rise = 33\ntrim_fall = 2\n";
    for (int r = 0; r < 2; ++r) {
        const std::string p = "rank" + std::to_string(r) + "_";
        text += p + "coarse = " + std::to_string(5 + r) + "\n" + p + "gate_code = 100\n" + p + "dqs_code = 77\n" + p + "first_code = 3\n";
        text += p + "open_late_ps = " + std::to_string(11000 + 900 * r) + "\n";
    }
    return taprill::Record::parse(text, "codes");
}

int count(const std::string& text, const std::string& word)
{
    int found = 0;
    for (auto at = text.find(word); at != std::string::npos; at = text.find(word, at + 1))
        ++found;
    return found;
}

}  // namespace

TEST_CASE("bursts alternate and carry PRBS7 running on")
{
    taprill::LanePlan plan;
    plan.flyby_ps = {0, 800};
    const auto stimulus = taprill::make_stimulus(plan, codes());
    CHECK(stimulus.bursts.size() == 8);
    taprill::Prbs7 prbs;
    for (const auto& burst : stimulus.bursts)
        for (int bit : burst.bits)
            CHECK(bit == prbs.next());
    CHECK(stimulus.bursts[1].rank == 1 && stimulus.bursts[2].rank == 0);
    // read 1 at 34 tCK: edge 0 leaves rank 1 at (34 + 8 + 1) tCK plus its fly-by
    CHECK_NEAR(stimulus.bursts[1].edge0_ps, 43 * 1250 + 800, 1e-6);
    CHECK_NEAR(stimulus.bursts[1].open_late_ps, 34 * 1250 + 11900, 1e-6);
    CHECK(count(stimulus.spice, "v_dram1_dqst_pu ") == 1);
    CHECK(count(stimulus.spice, "v_gcode_in8 ") == 1 && count(stimulus.spice, "v_trim_f0 ") == 1);
}

TEST_CASE("two runs of four reads chained through prbs_state_end carry the bits of one run of eight")
{
    taprill::LanePlan whole;
    whole.flyby_ps = {0, 800};
    const auto eight = taprill::make_stimulus(whole, codes());
    const auto first = taprill::make_stimulus(taprill::LanePlan::from(taprill::Record::parse("reads = 4\nflyby_ps = 0 800\n", "first")), codes());
    const auto end = first.record().number("prbs_state_end");
    const auto second = taprill::make_stimulus(
        taprill::LanePlan::from(taprill::Record::parse("reads = 4\nflyby_ps = 0 800\nprbs_state = " + std::to_string(end) + "\n", "second")), codes());
    CHECK(first.bursts.size() == 4 && second.bursts.size() == 4);
    std::vector<int> chained, single;
    for (const auto* run : {&first, &second})
        for (const auto& burst : run->bursts)
            chained.insert(chained.end(), burst.bits.begin(), burst.bits.end());
    for (const auto& burst : eight.bursts)
        single.insert(single.end(), burst.bits.begin(), burst.bits.end());
    CHECK(chained.size() == 128 && chained == single);

    // the state holds the last seven bits sent, the newest in bit 0
    int last_seven = 0;
    for (int k = 57; k < 64; ++k)
        last_seven = 2 * last_seven + single[k];
    CHECK_NEAR(end, last_seven, 0);
    CHECK(first.bursts[0].bits != second.bursts[0].bits);

    // PRBS7 repeats every 127 bits, so after 128 from all ones it stands one bit in
    CHECK_NEAR(second.record().number("prbs_state_end"), 0x7e, 0);
    CHECK_NEAR(eight.record().number("prbs_state_end"), 0x7e, 0);
    CHECK(second.bursts[1].rank == 1 && second.bursts[1].edge0_ps == first.bursts[1].edge0_ps);

    // a state of zero would send zeros for ever
    whole.prbs_state = 0;
    CHECK_THROWS(taprill::make_stimulus(whole, codes()), "zero");
}

TEST_CASE("reads of one rank 10 tCK apart keep its termination off throughout")
{
    taprill::LanePlan plan;
    plan.ranks.assign(1, 0);
    plan.flyby_ps.assign(1, 0.0);
    const auto stimulus = taprill::make_stimulus(plan, codes());
    const auto at = stimulus.spice.find("v_dram0_odt ");
    const auto end = stimulus.spice.find("r_dram0_odt ");
    CHECK(at != std::string::npos && end > at);
    // one window: a single fall and a single rise after the constant start
    CHECK(count(stimulus.spice.substr(at, end - at), "\n+ ") == 5);
}

TEST_CASE("the first read can stand apart from the rest")
{
    taprill::LanePlan plan;
    plan.reads = 4;
    plan.ranks = {1, 0};
    plan.lead_gap_tck = 20;
    plan.controller_buses = false;
    const auto stimulus = taprill::make_stimulus(plan, taprill::Record::parse("vref_code = 40\n", "vref"));
    CHECK(stimulus.bursts[0].rank == 1 && stimulus.bursts[1].rank == 0);
    CHECK_NEAR(stimulus.bursts[1].command_ps - stimulus.bursts[0].command_ps, 20 * 1250, 1e-6);
    CHECK_NEAR(stimulus.bursts[3].command_ps - stimulus.bursts[2].command_ps, 10 * 1250, 1e-6);
}

TEST_CASE("a characterisation run needs no read codes")
{
    taprill::LanePlan plan;
    plan.controller_buses = false;
    const auto stimulus = taprill::make_stimulus(plan, taprill::Record::parse("vref_code = 40\n", "vref"));
    CHECK(count(stimulus.spice, "v_rd_start") == 0);
    CHECK(count(stimulus.spice, "v_vref_code5 ") == 1);
}

TEST_CASE("missing codes and impossible plans are refused")
{
    taprill::LanePlan plan;
    CHECK_THROWS(taprill::make_stimulus(plan, taprill::Record::parse("vref_code = 40\n", "short")), "no entry trim_rise");
    plan.flyby_ps = {0};
    CHECK_THROWS(taprill::make_stimulus(plan, codes()), "no fly-by");
    plan.flyby_ps = {0, 0};
    plan.dram_edge_ps = 700;  // edges longer than a UI overlap
    CHECK_THROWS(taprill::make_stimulus(plan, codes()), "overlap");
}

TEST_CASE("slicer and VREF runs end with their counts")
{
    const auto slicer = taprill::slicer_stimulus(taprill::Record::parse(
        "vdd = 1.2\ncommon_v = 0.72\nrange_mv = 100\nsteps = 9\nedge_ps = 50\ntck_ps = 1250\nsource_ohm = 100\ncodes = 0 31 32 63\n", "slicer"));
    CHECK(count(slicer, "  tran ") == 4);
    CHECK(slicer.find("rusage all\n.endc\n") != std::string::npos);
    const auto vref = taprill::vref_stimulus(taprill::Record::parse("vdd = 1.2\nvddq = 1.2\nsource_ohm = 100\n", "vref"));
    CHECK(count(vref, "\nop\n") == 64);
    CHECK(vref.find("rusage all\n.endc\n") != std::string::npos);
}

TEST_CASE("jitter is seeded")
{
    taprill::Gauss first(7), again(7), other(8);
    double sum = 0, squares = 0;
    for (int i = 0; i < 20000; ++i) {
        const double x = first.next();
        CHECK(x == again.next());
        sum += x;
        squares += x * x;
    }
    CHECK(first.next() != other.next());
    CHECK_NEAR(sum / 20000, 0, 0.03);
    CHECK_NEAR(squares / 20000, 1, 0.05);
}

TEST_MAIN()

TEST_CASE("table codes with their own idle times")
{
    // code 3 moves at 1.4 ns and pulses at 2 ns; code 5 moves at 3.25 + 2.4 ns and pulses at 3.25 + 3 ns
    // (times are the middles of 50 ps edges)
    const auto plan = taprill::Record::parse("vdd = 1.2\nsource_ohm = 100\nedge_ps = 50\nstart_ps = 1000\nidle_ps = 1000 3000\n"
                                             "code_at_ps = 400 2400\nedges = 2\nspacing_ps = 625\nbits = 3\ncodes = 3 5\n", "plan");
    const auto text = taprill::table_stimulus(plan);
    CHECK(text.find("v_in in_src 0 pwl(") != std::string::npos);
    CHECK(text.find("+ 1.975e-09 0\n+ 2.025e-09 1.2\n+ 2.6e-09 1.2\n+ 2.65e-09 0\n") != std::string::npos);
    CHECK(text.find("+ 6.225e-09 0\n+ 6.275e-09 1.2\n+ 6.85e-09 1.2\n+ 6.9e-09 0)") != std::string::npos);
    CHECK(text.find("+ 1.375e-09 0\n+ 1.425e-09 1.2\n+ 5.625e-09 1.2\n+ 5.675e-09 0)\nr_code1") != std::string::npos);
    CHECK_NEAR(taprill::table_end_ps(plan), 1000 + 1000 + 1250 + 3000 + 1250 + 3000, 1e-6);

    // the list must fit the codes, and a code must move inside its own idle time
    auto wrong = taprill::Record::parse("vdd = 1.2\nsource_ohm = 100\nedge_ps = 50\nstart_ps = 1000\nidle_ps = 1000 3000 900\n"
                                        "code_at_ps = 400\nedges = 2\nspacing_ps = 625\nbits = 3\ncodes = 3 5\n", "wrong");
    CHECK_THROWS(taprill::table_stimulus(wrong), "one for each code");
    wrong = taprill::Record::parse("vdd = 1.2\nsource_ohm = 100\nedge_ps = 50\nstart_ps = 1000\nidle_ps = 1000 3000\n"
                                   "code_at_ps = 400 3000\nedges = 2\nspacing_ps = 625\nbits = 3\ncodes = 3 5\n", "late");
    CHECK_THROWS(taprill::table_stimulus(wrong), "inside its idle time");
}
