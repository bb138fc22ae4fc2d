#include <cmath>
#include <limits>
#include <string>

#include "check.hpp"
#include "taprill/figures.hpp"

using namespace taprill;

namespace {

// Taps 1/16 UI apart: a 0 bit drops the level by `height` for one UI, and by `tail` over the
// next UI. The ramps of two neighbouring bits add up to a flat level, so the eye is exact.
PulseResponse shaped(double height, double tail)
{
    PulseResponse pulse;
    pulse.start_ps = 100;
    pulse.step_ps = 625.0 / 16;
    pulse.mv.assign(40, 0.0);
    for (int i = 0; i <= 34; ++i) {
        double main = 0, after = 0;
        if (i <= 2)
            main = height * i / 2;
        else if (i <= 16)
            main = height;
        else if (i <= 18)
            main = height * (18 - i) / 2;
        if (i >= 16 && i <= 18)
            after = tail * (i - 16) / 2;
        else if (i > 18 && i <= 32)
            after = tail;
        else if (i > 32 && i <= 34)
            after = tail * (34 - i) / 2;
        pulse.mv[i] = main + after;
    }
    return pulse;
}

LinkParameters channel()
{
    LinkParameters parameters;
    parameters.measured.tck_ps = 1250;
    parameters.two_dimm.one_mv = 150;
    parameters.two_dimm.near = shaped(200, 0);
    parameters.two_dimm.far = shaped(120, 20);
    return parameters;
}

std::vector<SentRead> reads()
{
    // both ranks see a 0 after a 1, a 1 after a 0, and runs of each
    const std::vector<int> bits{1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0};
    return {{0, 20000, bits}, {1, 32500, bits}, {0, 45000, bits}, {1, 57500, bits}};
}

}  // namespace

TEST_CASE("model eyes: each rank's own pulse, the far rank's tail closing it")
{
    const auto eyes = model_eyes_mv(channel(), reads());
    CHECK(eyes.size() == 2);
    CHECK_NEAR(eyes.at(0), 200, 0.5);
    CHECK_NEAR(eyes.at(1), 100, 0.5);
}

// At slow the far rank's pulse peaks more than half a UI after its first tap, so the bit grid
// must be guessed from the peak, or it lands one bit off.
TEST_CASE("model eyes: a pulse that peaks late keeps its bits on their own grid")
{
    auto parameters = channel();
    for (auto* pulse : {&parameters.two_dimm.near, &parameters.two_dimm.far})
        pulse->mv.insert(pulse->mv.begin(), 10, 0.0);
    const auto eyes = model_eyes_mv(parameters, reads());
    CHECK_NEAR(eyes.at(0), 200, 0.5);
    CHECK_NEAR(eyes.at(1), 100, 0.5);
}

TEST_CASE("model eyes: a rank the two-DIMM channel lacks, or a short burst, fails")
{
    auto sent = reads();
    sent[1].rank = 2;
    CHECK_THROWS(model_eyes_mv(channel(), sent), "rank 2");
    sent = reads();
    sent[0].bits.pop_back();
    CHECK_THROWS(model_eyes_mv(channel(), sent), "16 bits");
    CHECK_THROWS(model_eyes_mv(channel(), {}), "no reads");
}

// A far pulse that rings back by 20 mV: a 1 after a 0 sits at 170 mV and a 0 after a 0 at 50 mV.
// The first burst has 0s after 0s but no 1 after a 1, the second the other way round.
TEST_CASE("model eyes over runs: the worst 1 and the worst 0 from different runs, in either order")
{
    auto parameters = channel();
    parameters.two_dimm.far = shaped(120, -20);
    const SentRead zeros{1, 20000, {0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0}};
    const SentRead ones{1, 20000, {1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1}};
    CHECK_NEAR(model_eyes_of_runs_mv(parameters, {{zeros}}).at(1), 120, 0.5);
    CHECK_NEAR(model_eyes_of_runs_mv(parameters, {{ones}}).at(1), 120, 0.5);

    // One run holding both bursts well apart gives the same eye. The flat levels alone would
    // give 100 mV, and the ramps between bits open it by about 1.4 mV.
    auto later = ones;
    later.edge0_ps += 12500;
    const double both = model_eyes_mv(parameters, {zeros, later}).at(1);
    CHECK_NEAR(both, 100, 2);
    CHECK_NEAR(model_eyes_of_runs_mv(parameters, {{zeros}, {ones}}).at(1), both, 1e-6);
    CHECK_NEAR(model_eyes_of_runs_mv(parameters, {{ones}, {zeros}}).at(1), both, 1e-6);
}

TEST_CASE("model eyes over runs: each rank over every run, and an empty run fails")
{
    const auto all = reads();
    const auto eyes = model_eyes_of_runs_mv(channel(), {{all[0], all[1]}, {all[2], all[3]}});
    CHECK(eyes.size() == 2);
    CHECK_NEAR(eyes.at(0), 200, 0.5);
    CHECK_NEAR(eyes.at(1), 100, 0.5);
    CHECK(model_eyes_of_runs_mv(channel(), {{all[0]}, {all[1]}}).size() == 2);
    CHECK_THROWS(model_eyes_of_runs_mv(channel(), {all, {}}), "no reads");
    CHECK_THROWS(model_eyes_of_runs_mv(channel(), {}), "no reads");
}

TEST_CASE("sent reads: from the lane's record, and refused when garbled")
{
    const std::string text = "bursts = 2\n"
                             "burst0_rank = 0\nburst0_edge0_ps = 41250\nburst0_bits = 1 1 1 1 1 1 1 0 1 1 1 1 1 1 0 0\n"
                             "burst1_rank = 1\nburst1_edge0_ps = 54230\nburst1_bits = 1 1 1 1 1 0 1 0 1 1 1 1 0 0 0 0\n";
    const auto sent = sent_reads(Record::parse(text, "sent"));
    CHECK(sent.size() == 2);
    CHECK(sent[1].rank == 1);
    CHECK_NEAR(sent[1].edge0_ps, 54230, 1e-9);
    CHECK(sent[0].bits[7] == 0 && sent[0].bits[8] == 1);
    auto garbled = text;
    garbled.replace(garbled.find("burst1_bits"), 11, "burst1_bots");
    CHECK_THROWS(sent_reads(Record::parse(garbled, "garbled")), "burst1_bits");
    auto short_burst = text;
    short_burst.replace(short_burst.find(" 0 0 0 0\n"), 9, " 0 0 0\n");
    CHECK_THROWS(sent_reads(Record::parse(short_burst, "short")), "burst1_bits");
}

TEST_CASE("eye agreement: the error against the lane, worst rank in either order")
{
    auto agreement = eye_agreement({{0, 90}, {1, 120}}, {{0, 100}, {1, 100}});
    CHECK_NEAR(agreement.error_pct.at(0), 10, 1e-9);
    CHECK_NEAR(agreement.error_pct.at(1), 20, 1e-9);
    CHECK_NEAR(agreement.worst_pct, 20, 1e-9);
    CHECK(agreement.worst_rank == 1);

    agreement = eye_agreement({{0, 120}, {1, 90}}, {{0, 100}, {1, 100}});
    CHECK_NEAR(agreement.worst_pct, 20, 1e-9);
    CHECK(agreement.worst_rank == 0);

    // the lane is the reference: 100 against 80 is 25%, 80 against 100 is 20%
    CHECK_NEAR(eye_agreement({{1, 100}}, {{1, 80}}).worst_pct, 25, 1e-9);
    CHECK_NEAR(eye_agreement({{1, 80}}, {{1, 100}}).worst_pct, 20, 1e-9);
}

TEST_CASE("eye agreement: a missing rank or a closed lane eye fails")
{
    CHECK_THROWS(eye_agreement({{0, 90}}, {{0, 100}, {1, 100}}), "same ranks");
    CHECK_THROWS(eye_agreement({{0, 90}, {2, 90}}, {{0, 100}, {1, 100}}), "rank 1");
    CHECK_THROWS(eye_agreement({{0, 90}}, {{0, 0}}), "closed");
    CHECK_THROWS(eye_agreement({{0, 90}}, {{0, -20}}), "closed");
    CHECK_THROWS(eye_agreement({{0, std::numeric_limits<double>::quiet_NaN()}}, {{0, 100}}), "not a number");
    CHECK_THROWS(eye_agreement({}, {}), "same ranks");
}

int main()
{
    return check::run();
}
