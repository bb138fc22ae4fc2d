#include <cmath>
#include <string>

#include "check.hpp"
#include "taprill/figures.hpp"
#include "taprill/link.hpp"
#include "taprill/run.hpp"
#include "taprill/standin.hpp"

using namespace taprill;

namespace {

std::string root = ".";

LinkParameters typical()
{
    return LinkParameters::from(Record::read(root + "/tests/cases/synthetic_tt.txt"));
}

CaseResult stand_in_case(const LinkParameters& parameters, const std::string& name, const CaseOptions& options)
{
    const auto table = mode_table(900);
    return run_case(
        [&](const ModeCase& mode, const LaneFaults& faults) { return std::make_unique<StandInLogic>(mode_characterisation(parameters, mode, faults)); },
        parameters, mode_case(table, name), options);
}

}  // namespace

TEST_CASE("pulse response: linear between taps, zero outside")
{
    PulseResponse pulse{100, 10, {0, 4, 8, 2}};
    CHECK_NEAR(pulse.at(115), 6, 1e-12);
    CHECK_NEAR(pulse.at(125), 5, 1e-12);
    CHECK_NEAR(pulse.at(99), 0, 1e-12);
    CHECK_NEAR(pulse.at(131), 0, 1e-12);
}

TEST_CASE("slicer input: one 0 bit drops the 1 level by the pulse, VREF moves it down")
{
    const auto parameters = typical();
    const auto table = mode_table(900);
    Lane lane(parameters, mode_case(table, "1D1R"));
    const double idle = lane.slicer_mv(0, 39);
    CHECK_NEAR(idle, parameters.one_dimm.one_mv, 0.05);
    // ten codes up is about 46 mV at the pad, times the CTLE gain
    const double step = parameters.measured.vref_ratio[49] - parameters.measured.vref_ratio[39];
    CHECK_NEAR(lane.slicer_mv(0, 49), idle - parameters.ctle_gain * step * parameters.measured.vddq * 1e3, 1e-9);
}

TEST_CASE("stand-in trains on the model and reads every bit of two ranks")
{
    CaseOptions options;
    options.bits = 20000;
    options.bathtub_bits = 2000;
    const auto result = stand_in_case(typical(), "2D1R1R", options);
    CHECK(result.trained);
    CHECK(result.errors == 0 && result.check.bits == 20000);
    CHECK(result.gap_tck == 10);
    CHECK(result.margin_ui > 0.3 && result.margin_ui < 1);
}

TEST_CASE("a burst with no strobe leaves the latch open until the next open_late")
{
    const auto parameters = typical();
    const auto table = mode_table(900);
    StandInLogic logic(mode_characterisation(parameters, mode_case(table, "2D1R1R")));
    LinkRun run(logic, parameters, mode_case(table, "2D1R1R"));
    run.reset();
    run.write(reg::config, reg::config_word(2, 8, 1));
    run.write(reg::control, reg::train);
    CHECK(run.wait([&] { return run.outputs().train_done; }, 100000));
    run.write(reg::mission_reads, 50);
    run.start_check();
    run.lane().drop_strobe(run.lane().reads() + 10);
    run.write(reg::control, reg::start_mission);
    run.cycles(2000);
    CHECK(run.lane().missing_events() == 1);
    CHECK(run.read(reg::flags) >> reg::missing & 1);
    CHECK(run.check().received >= 10 && run.check().received < 50);
}

TEST_CASE("a strobe 1.25 UI late leaves only the bit+3 eye, which training refuses")
{
    const auto parameters = typical();
    const auto table = mode_table(900);
    StandInLogic logic(mode_characterisation(parameters, mode_case(table, "2D1R1R")));
    LaneFaults late;
    late.strobe_shift_ps = 1.25 * parameters.ui_ps;
    LinkRun run(logic, parameters, mode_case(table, "2D1R1R"), late);
    run.reset();
    run.write(reg::config, reg::config_word(2, 8, 1));
    run.write(reg::control, reg::train);
    run.wait([&] { return run.outputs().train_done || run.outputs().train_fail; }, 100000);
    CHECK(!run.outputs().train_done && (run.read(reg::flags) >> reg::dqs_eye & 1));
}

TEST_CASE("bathtub width at the rate, narrowest rank, a failing centre gives zero")
{
    std::vector<double> open(65, 1e-20), narrow(65, 1e-20);
    for (int i = 0; i < 65; ++i) {
        if (std::abs(i - 32) > 16)
            open[i] = 1e-3;
        if (std::abs(i - 32) > 8)
            narrow[i] = 1e-3;
    }
    CHECK_NEAR(bathtub_width_ui({open, narrow}), 0.25, 1e-12);
    CHECK_NEAR(bathtub_width_ui({narrow, open}), 0.25, 1e-12);
    open[32] = 1e-9;
    CHECK_NEAR(bathtub_width_ui({open}), 0, 1e-12);
}

TEST_CASE("parameters: noise assumed when absent, pulses required")
{
    const auto parameters = typical();
    CHECK(parameters.noise_assumed && parameters.noise_mv > 0);
    auto text = Record::read(root + "/tests/cases/synthetic_tt.txt").text();
    text.replace(text.find("pulse_two_dimm_far_mv"), 21, "pulse_two_dimm_fra_mv");
    CHECK_THROWS(LinkParameters::from(Record::parse(text, "garbled")), "no entry pulse_two_dimm_far_mv");
    auto bare = Record::read(root + "/tests/cases/synthetic_tt.txt").text();
    bare.replace(bare.find("pulse_step_ps"), 13, "pulse_stop_ps");
    CHECK_THROWS(LinkParameters::from(Record::parse(bare, "bare")), "no pulse responses");
}

TEST_CASE("model eye of the far rank on the lane's reads")
{
    const auto parameters = typical();
    const double eye = model_eye_mv(parameters, 10);
    // far pulse of 210 mV, less and more its ISI
    CHECK(eye > 0.5 * 210 && eye < 1.2 * 210);
}

int main(int argc, char** argv)
{
    root = argc > 1 ? argv[1] : ".";
    return check::run();
}
