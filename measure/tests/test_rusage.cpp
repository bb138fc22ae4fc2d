#include <string>

#include "check.hpp"
#include "taprill/analysis.hpp"

namespace {

std::string block(int points, int accepted, int rejected, int iterations)
{
    return "Nominal temperature = 27\nTotal iterations = " + std::to_string(iterations) + "\nTransient iterations = "
           + std::to_string(iterations - 20) + "\nCircuit Equations = 2920\nTransient timepoints = " + std::to_string(points)
           + "\nAccepted timepoints = " + std::to_string(accepted) + "\nRejected timepoints = " + std::to_string(rejected)
           + "\nTotal analysis time (seconds) = 420.636\n";
}

}  // namespace

TEST_CASE("counts of one run, each under its own name")
{
    const auto out = taprill::analyse_rusage("trip_rise 0 1.5\n" + block(13969, 13901, 68, 44352), "log", "line");
    CHECK(out.number("points_line") == 13969);
    CHECK(out.number("accepted_line") == 13901);
    CHECK(out.number("rejected_line") == 68);
    CHECK(out.number("iterations_line") == 44352);
}

TEST_CASE("the last block holds the run's totals")
{
    const auto first = taprill::analyse_rusage(block(100, 90, 10, 500) + block(300, 250, 50, 1400), "log", "slicer");
    CHECK(first.number("points_slicer") == 300);
    CHECK(first.number("rejected_slicer") == 50);
    const auto second = taprill::analyse_rusage(block(300, 250, 50, 1400) + block(100, 90, 10, 500), "log", "slicer");
    CHECK(second.number("points_slicer") == 100);
}

TEST_CASE("a missing or garbled count fails")
{
    CHECK_THROWS(taprill::analyse_rusage("", "log", "lane"), "no 'Transient timepoints'");
    std::string cut = block(10, 10, 0, 40);
    cut.erase(cut.find("Rejected"), cut.find("Total analysis") - cut.find("Rejected"));
    CHECK_THROWS(taprill::analyse_rusage(cut, "log", "lane"), "no 'Rejected timepoints'");
    std::string garbled = block(10, 10, 0, 40);
    garbled.replace(garbled.find("= 10\nAcc"), 4, "= 1x");
    CHECK_THROWS(taprill::analyse_rusage(garbled, "log", "lane"), "cannot read");
    CHECK_THROWS(taprill::analyse_rusage(block(10, 10, 0, 40) + "Total iterations = -3\n", "log", "lane"), "cannot read");
}

TEST_MAIN()
