#include "check.hpp"
#include "taprill/prbs.hpp"

TEST_CASE("prbs7 repeats after 127 bits with 64 ones")
{
    taprill::Prbs7 prbs;
    const auto bits = prbs.take(254);
    int ones = 0;
    for (int i = 0; i < 127; ++i) {
        ones += bits[i];
        CHECK(bits[i] == bits[i + 127]);
    }
    CHECK(ones == 64);
    CHECK(prbs.state() == 0x7f);
}

TEST_CASE("prbs7 first bits from the all-ones state")
{
    // x^7 + x^6 + 1 from 1111111: six zeros, then ones start to enter
    taprill::Prbs7 prbs;
    const auto bits = prbs.take(8);
    const std::vector<int> expected{0, 0, 0, 0, 0, 0, 1, 0};
    CHECK(bits == expected);
}

TEST_CASE("prbs7 refuses the zero state")
{
    CHECK_THROWS(taprill::Prbs7(0), "zero");
}

TEST_MAIN()
