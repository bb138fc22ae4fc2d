#include "check.hpp"
#include "taprill/analysis.hpp"

namespace {

// open from 0.1 to 0.9 UI after the bit boundary
taprill::Eye eye()
{
    return {0.2, 0.8, 0.0, 0.5, 0.1, 0.9};
}

}  // namespace

TEST_CASE("reach of a line that spans the eye")
{
    const auto reach = taprill::strobe_reach(eye(), 0.02, -0.7, 0.9);
    CHECK_NEAR(reach.code0_margin_ui, 0.28, 1e-12);
    CHECK_NEAR(reach.full_margin_ui, 0.52, 1e-12);
}

TEST_CASE("a late phase costs the code-0 side and helps the full side")
{
    const auto late = taprill::strobe_reach(eye(), 0.1, -0.7, 0.9);
    const auto early = taprill::strobe_reach(eye(), -0.1, -0.7, 0.9);
    CHECK_NEAR(late.code0_margin_ui, 0.2, 1e-12);
    CHECK_NEAR(early.code0_margin_ui, 0.4, 1e-12);
    CHECK_NEAR(late.full_margin_ui, 0.6, 1e-12);
    CHECK_NEAR(early.full_margin_ui, 0.4, 1e-12);
}

TEST_CASE("a short line misses the left edge")
{
    const auto reach = taprill::strobe_reach(eye(), 0.0, -0.3, 0.2);
    CHECK_NEAR(reach.code0_margin_ui, -0.1, 1e-12);
    CHECK_NEAR(reach.full_margin_ui, -0.2, 1e-12);
}

TEST_CASE("a closed eye or a falling line cannot be judged")
{
    auto closed = eye();
    closed.width_ui = 0;
    CHECK_THROWS(taprill::strobe_reach(closed, 0.0, -0.7, 0.9), "closed");
    CHECK_THROWS(taprill::strobe_reach(eye(), 0.0, 0.1, 0.9), "must not fall");
    CHECK_THROWS(taprill::strobe_reach(eye(), 0.0, -0.7, -0.1), "must not fall");
}

TEST_MAIN()
