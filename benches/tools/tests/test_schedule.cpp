#include "check.hpp"
#include "taprill/schedule.hpp"

TEST_CASE("reads carry their clk800 phase")
{
    const auto reads = taprill::alternating(4, {0, 1}, 16, 10);
    CHECK(reads.size() == 4);
    CHECK(reads[1].rank == 1 && reads[2].rank == 0);
    CHECK(reads[1].command_tck == 26);
    CHECK(reads[1].phase() == 2 && reads[1].cycle_tck() == 24);
    CHECK(reads[3].phase() == 2 && reads[2].phase() == 0);
    CHECK_THROWS(taprill::alternating(4, {0, 1}, 0, 0), "positive gap");
}

TEST_MAIN()
