#include <sstream>

#include "check.hpp"
#include "taprill/trim.hpp"

using taprill::TripTable;

namespace {

// a slicer whose threshold moves by step_mv a magnitude step, down for trim5 = 0
TripTable linear(double offset_mv, double step_mv, bool every_code = true)
{
    TripTable table;
    for (int code = 0; code < 64; ++code) {
        const int magnitude = code % 32;
        if (code == 32 || (!every_code && magnitude % 8 != 0 && magnitude != 31))
            continue;
        table[code] = offset_mv + (code < 32 ? -step_mv : step_mv) * magnitude;
    }
    return table;
}

std::string log_of(const TripTable& rise, const TripTable& fall)
{
    std::ostringstream out;
    for (const auto& [code, value] : rise)
        out << "trip_rise " << code << ' ' << value << '\n' << "trip_fall " << code << ' ' << fall.at(code) << '\n';
    return out.str();
}

}  // namespace

TEST_CASE("positive offset is trimmed down to within one step")
{
    const auto trim = taprill::apply_trim_rule(linear(7, 2));
    CHECK(trim.code == 3);
    CHECK_NEAR(trim.residual_mv, 1, 1e-9);
    CHECK(!trim.beyond_range);
    CHECK_NEAR(trim.reach_up_mv, 62, 1e-9);
    CHECK_NEAR(trim.reach_down_mv, 62, 1e-9);
}

TEST_CASE("negative offset takes the raising sign")
{
    const auto trim = taprill::apply_trim_rule(linear(-9, 2));
    CHECK(trim.code == 36);
    CHECK_NEAR(trim.residual_mv, -1, 1e-9);
}

TEST_CASE("sparse table gives the same code by interpolation")
{
    const auto sparse = taprill::apply_trim_rule(linear(-9, 2, false));
    CHECK(sparse.code == 36);
    CHECK_NEAR(sparse.residual_mv, -1, 1e-9);
    CHECK(sparse.interpolated > 0);
    TripTable bent = {{0, 1}, {8, -20}, {16, -30}, {24, -40}, {31, -50}, {40, 30}, {48, 40}, {56, 50}, {63, 60}};
    CHECK_NEAR(taprill::trip_at(bent, 4), -9.5, 1e-9);
    CHECK_NEAR(taprill::trip_at(bent, 36), 15.5, 1e-9);
    CHECK_NEAR(taprill::trip_at(bent, 28), -40 - 10.0 * 4 / 7, 1e-9);
}

TEST_CASE("offset beyond the trim range is flagged at full magnitude")
{
    const auto trim = taprill::apply_trim_rule(linear(70, 2));
    CHECK(trim.beyond_range);
    CHECK(trim.code == 31);
    CHECK_NEAR(trim.residual_mv, 8, 1e-9);
    CHECK(taprill::analyse_trim(log_of(linear(-70, 2), linear(1, 2)), "log").number("beyond_range") == 1);
}

TEST_CASE("worst slicer is taken in both orders")
{
    const auto small = linear(7, 2, false), large = linear(-9.5, 1.8, false);
    for (int order = 0; order < 2; ++order) {
        const auto figures = order == 0 ? taprill::analyse_trim(log_of(small, large), "log")
                                        : taprill::analyse_trim(log_of(large, small), "log");
        // -9.5 + 1.8 * 5 = -0.5 is the last code still deciding 1
        CHECK_NEAR(figures.number("offset_mv"), 1, 1e-9);
        CHECK_NEAR(figures.number("trim_range_mv"), 1.8 * 31, 1e-9);
        CHECK(figures.number("beyond_range") == 0);
    }
    const auto wide = linear(7, 2, false), off = linear(-9.5, 2, false);
    CHECK_NEAR(taprill::analyse_trim(log_of(wide, off), "log").number("offset_mv"), 1.5, 1e-9);
    CHECK_NEAR(taprill::analyse_trim(log_of(off, wide), "log").number("offset_mv"), 1.5, 1e-9);
}

TEST_CASE("garbled or incomplete logs fail")
{
    const auto table = linear(3, 2, false);
    const auto good = log_of(table, table);
    CHECK(taprill::analyse_trim(good, "log").number("offset_mv") == 1);
    CHECK_THROWS(taprill::analyse_trim("", "empty"), "no slicer trip points");
    CHECK_THROWS(taprill::analyse_trim("Total CPU time (seconds) = 5\n", "bare"), "no slicer trip points");
    CHECK_THROWS(taprill::analyse_trim(good + "trip_rise 8 abc\n", "log"), "cannot read");
    CHECK_THROWS(taprill::analyse_trim(good + "trip_rise 64 1\n", "log"), "cannot read");
    CHECK_THROWS(taprill::analyse_trim(good + "trip_rise 7 1\n", "log"), "no trip point for the fall slicer");
    CHECK_THROWS(taprill::analyse_trim(good + "trip_rise 0 9\n", "log"), "did not hold");
    CHECK_THROWS(taprill::analyse_trim(good + "error: no rise decision at code 8\n", "log"), "reported");
    CHECK_THROWS(taprill::analyse_trim(good + "error: rise trip point below the search at code 31\n", "log"), "below the search");
    auto partial = table;
    partial.erase(31);
    CHECK_THROWS(taprill::analyse_trim(log_of(partial, partial), "log"), "code 31");
}

TEST_CASE("interpolation error against every code")
{
    auto every = linear(-9, 2);
    every[5] += 0.75;  // a bend that the codes 0, 16, 31, 48 and 63 cannot see
    const auto figures = taprill::check_interpolation(log_of(every, every), "log", {0, 16, 31, 48, 63});
    CHECK_NEAR(figures.number("interpolation_error_mv"), 0.75, 1e-9);
    CHECK(figures.number("rise_code_every") == 36);
    CHECK(figures.number("fall_code_interpolated") == 36);
    CHECK_THROWS(taprill::check_interpolation(log_of(linear(-9, 2, false), linear(-9, 2, false)), "log", {0, 16, 31, 48, 63}),
                 "every code is needed");
}

TEST_MAIN()
