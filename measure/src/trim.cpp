#include "taprill/trim.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace taprill {

namespace {

constexpr int raise_sign = 1;

bool decides_one(double trip_mv)
{
    // 32 of 64 or more decide 1, so a trip point exactly at zero counts as 1
    return trip_mv <= 0;
}

void require(const TripTable& table, int code, const std::string& what)
{
    if (!table.count(code))
        throw std::runtime_error(what + " has no trip point at code " + std::to_string(code));
}

}  // namespace

double trip_at(const TripTable& table, int code)
{
    if (code < 0 || code > 63)
        throw std::runtime_error("trim code " + std::to_string(code) + " is outside 0..63");
    const auto found = table.find(code);
    if (found != table.end())
        return found->second;
    const int sign = code / 32, magnitude = code % 32;
    int below = 0, above = -1;
    for (const auto& [other, value] : table) {
        (void)value;
        if (other / 32 != sign || other % 32 == 0)
            continue;
        const int m = other % 32;
        if (m < magnitude)
            below = std::max(below, m);
        if (m > magnitude && (above < 0 || m < above))
            above = m;
    }
    if (above < 0)
        throw std::runtime_error("no trip point above magnitude " + std::to_string(magnitude) + " of sign " + std::to_string(sign));
    const double low = below == 0 ? trip_at(table, 0) : table.at(sign * 32 + below);
    const double high = table.at(sign * 32 + above);
    return low + (high - low) * (magnitude - below) / (above - below);
}

Trim apply_trim_rule(const TripTable& table)
{
    require(table, 0, "the table");
    require(table, 31, "the table");
    require(table, 63, "the table");
    Trim out;
    auto decision = [&](int code) {
        if (code != 0 && !table.count(code))
            ++out.interpolated;
        return decides_one(trip_at(table, code));
    };

    const bool first = decision(0);
    // a 1 at zero input means the threshold sits below zero and must rise
    const int sign = first ? raise_sign : 1 - raise_sign;
    int magnitude = 0;
    for (int bit = 4; bit >= 0; --bit) {
        const int trial = magnitude | (1 << bit);
        if (decision(sign * 32 + trial) == first)
            magnitude = trial;
    }
    out.code = sign * 32 + magnitude;
    out.beyond_range = magnitude == 31 && decision(out.code) == first;
    out.residual_mv = trip_at(table, out.code);
    out.reach_up_mv = table.at(63) - table.at(0);
    out.reach_down_mv = table.at(0) - table.at(31);
    return out;
}

namespace {

void read_trips(const std::string& log, const std::string& origin, TripTable& rise, TripTable& fall)
{
    std::istringstream lines(log);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream words(line);
        std::string tag;
        if (!(words >> tag))
            continue;
        if (tag.rfind("error", 0) == 0)
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": the bench reported '" + line + "'");
        if (tag != "trip_rise" && tag != "trip_fall")
            continue;
        int code = -1;
        double value = NAN;
        std::string rest;
        if (!(words >> code >> value) || (words >> rest) || code < 0 || code > 63 || !std::isfinite(value))
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": cannot read '" + line + "'");
        auto& table = tag == "trip_rise" ? rise : fall;
        const auto known = table.find(code);
        if (known == table.end())
            table[code] = value;
        else if (std::fabs(known->second - value) > 0.5)
            throw std::runtime_error(origin + ": " + tag + " at code " + std::to_string(code) + " moved from " +
                                     std::to_string(known->second) + " to " + std::to_string(value) +
                                     " mV within one sample, so its mismatch did not hold");
    }
    if (rise.empty() || fall.empty())
        throw std::runtime_error(origin + ": no slicer trip points");
    for (const auto& [code, value] : rise) {
        (void)value;
        if (!fall.count(code))
            throw std::runtime_error(origin + ": code " + std::to_string(code) + " has no trip point for the fall slicer");
    }
    if (rise.size() != fall.size())
        throw std::runtime_error(origin + ": the fall slicer has codes that the rise slicer lacks");
}

}  // namespace

Record analyse_trim(const std::string& log, const std::string& origin)
{
    TripTable rise, fall;
    read_trips(log, origin, rise, fall);
    const Trim r = apply_trim_rule(rise), f = apply_trim_rule(fall);
    Record out;
    out.set("offset_mv", std::max(std::fabs(r.residual_mv), std::fabs(f.residual_mv)));
    out.set("trim_range_mv", std::min({r.reach_up_mv, r.reach_down_mv, f.reach_up_mv, f.reach_down_mv}));
    out.set("beyond_range", static_cast<double>(r.beyond_range) + static_cast<double>(f.beyond_range));
    out.set("rise_untrimmed_mv", rise.at(0));
    out.set("fall_untrimmed_mv", fall.at(0));
    out.set("rise_code", r.code);
    out.set("fall_code", f.code);
    out.set("rise_residual_mv", r.residual_mv);
    out.set("fall_residual_mv", f.residual_mv);
    out.set("rise_lsb_mv", (r.reach_up_mv + r.reach_down_mv) / 62);
    out.set("fall_lsb_mv", (f.reach_up_mv + f.reach_down_mv) / 62);
    out.set("simulated_codes", static_cast<double>(rise.size()));
    out.set("interpolated_codes", static_cast<double>(r.interpolated + f.interpolated));
    return out;
}

Record check_interpolation(const std::string& log, const std::string& origin, const std::vector<int>& sparse)
{
    TripTable rise, fall;
    read_trips(log, origin, rise, fall);
    Record out;
    double worst = 0;
    for (const auto& [name, table] : {std::pair<std::string, const TripTable*>{"rise", &rise}, {"fall", &fall}}) {
        TripTable few;
        for (int code : sparse) {
            if (!table->count(code))
                throw std::runtime_error(origin + ": the " + name + " slicer has no trip point at code " + std::to_string(code));
            few[code] = table->at(code);
        }
        if (table->size() < 63)
            throw std::runtime_error(origin + ": " + std::to_string(table->size()) + " codes of the " + name +
                                     " slicer simulated, every code is needed");
        for (const auto& [code, value] : *table)
            if (code != 32)
                worst = std::max(worst, std::fabs(trip_at(few, code) - value));
        const Trim whole = apply_trim_rule(*table), part = apply_trim_rule(few);
        out.set(name + "_code_every", whole.code);
        out.set(name + "_code_interpolated", part.code);
        out.set(name + "_residual_every_mv", whole.residual_mv);
        out.set(name + "_residual_interpolated_mv", part.residual_mv);
    }
    out.set("interpolation_error_mv", worst);
    return out;
}

}  // namespace taprill
