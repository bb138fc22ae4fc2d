#include <cmath>
#include <cstdlib>
#include <string>

#include "check.hpp"
#include "taprill/figures.hpp"
#include "taprill/run.hpp"
#ifdef TAPRILL_HAVE_RTL
#include "taprill/verilated_logic.hpp"
#endif

using namespace taprill;

namespace {

std::string root;

// Training through the logic on the model, against the reference routine on the same file.
// The logic measures what the reference reads from the tables, so the codes agree within the
// logic's steps: one trim step (the trim rule against the nearest trip point), 6 DQS codes
// (4 a step in the sweep), 2 first-edge codes, 0.15 tCK of gate opening, and 10 VREF codes,
// because the logic finds the eye limits at the slicer with their ISI while the reference
// takes the pad's levels.
void compare(const std::string& corner)
{
#ifndef TAPRILL_HAVE_RTL
    (void)corner;
    check::fail("logic codes", "this build has no Verilated taprill_top (no rtl/ beside model/)");
#else
    const auto parameters = LinkParameters::from(Record::read(root + "/tests/cases/characterisation_" + corner + ".txt"));
    const auto table = mode_table(900);
    const auto& mode = mode_case(table, "2D1R1R");
    CaseOptions options;
    options.bits = 4000;
    const auto result = run_case([](const ModeCase&, const LaneFaults&) { return make_verilated_logic(); }, parameters, mode, options);
    CHECK(result.trained);
    if (!result.trained)
        return;
    const auto measured = mode_characterisation(parameters, mode);
    const auto found = codes_found(measured, result.taken, result.vref_code, result.trim_rise, result.trim_fall, result.gap_tck,
                                   options.tccd, result.cpt);
    const auto reference = reference_codes(measured, {});
    CHECK((found.trim_rise & 32) == (reference.trim_rise & 32) || (found.trim_rise & 31) + (reference.trim_rise & 31) <= 1);
    CHECK(std::abs((found.trim_rise & 31) - (reference.trim_rise & 31)) <= 1);
    CHECK(std::abs((found.trim_fall & 31) - (reference.trim_fall & 31)) <= 1);
    CHECK(std::abs(found.vref_code - reference.vref_code) <= 10);
    CHECK(found.gap_tck == reference.gap_tck);
    CHECK_NEAR(found.cpt, reference.cpt, 2);
    for (std::size_t r = 0; r < reference.ranks.size(); ++r) {
        CHECK(std::abs(found.ranks[r].dqs_code - reference.ranks[r].dqs_code) <= 6);
        CHECK(std::abs(found.ranks[r].first_code - reference.ranks[r].first_code) <= 2);
        CHECK_NEAR(found.ranks[r].open_late_ps, reference.ranks[r].open_late_ps, 0.15 * parameters.measured.tck_ps);
    }
#endif
}

}  // namespace

TEST_CASE("logic codes at typical against the reference routine") { compare("tt"); }
TEST_CASE("logic codes at slow against the reference routine") { compare("slow"); }
TEST_CASE("logic codes at fast against the reference routine") { compare("fast"); }

int main(int argc, char** argv)
{
    root = argc > 1 ? argv[1] : ".";
    return check::run();
}
