#include "taprill/eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace taprill {

Eye eye_opening(const Waveform& wave, const std::vector<EyeBit>& bits, double ui, int phases)
{
    return eye_opening({{wave, bits}}, ui, phases);
}

Eye eye_opening(const std::vector<EyeGroup>& groups, double ui, int phases)
{
    if (groups.empty())
        throw std::runtime_error("an eye needs at least one waveform");
    bool ones = false, zeros = false;
    for (const auto& group : groups)
        for (const auto& bit : group.bits)
            (bit.value ? ones : zeros) = true;
    if (!ones || !zeros)
        throw std::runtime_error(groups.front().wave.name + ": an eye needs both ones and zeros");
    if (phases < 4 || !(ui > 0))
        throw std::invalid_argument("an eye needs a positive UI and four or more phases");
    std::vector<double> height(phases), middle(phases);
    for (int i = 0; i < phases; ++i) {
        const double phase = (i + 0.5) / phases * ui;
        double upper = std::numeric_limits<double>::infinity(), lower = -upper;
        for (const auto& group : groups)
            for (const auto& bit : group.bits) {
                const double v = group.wave.at(bit.start + phase);
                if (bit.value)
                    upper = std::min(upper, v);
                else
                    lower = std::max(lower, v);
            }
        height[i] = upper - lower;
        middle[i] = 0.5 * (upper + lower);
    }
    const int best = static_cast<int>(std::max_element(height.begin(), height.end()) - height.begin());
    Eye eye{height[best], 0, middle[best], (best + 0.5) / phases, (best + 0.5) / phases, (best + 0.5) / phases};
    if (height[best] > 0) {
        int low = best, high = best;
        while (low > 0 && height[low - 1] > 0)
            --low;
        while (high < phases - 1 && height[high + 1] > 0)
            ++high;
        eye.width_ui = static_cast<double>(high - low + 1) / phases;
        eye.left_ui = static_cast<double>(low) / phases;
        eye.right_ui = static_cast<double>(high + 1) / phases;
    }
    return eye;
}

double fit_grid(const std::vector<double>& crossings, double guess, double ui)
{
    if (crossings.empty())
        throw std::runtime_error("no crossings to place the bit grid");
    constexpr double pi = 3.14159265358979323846;
    double x = 0, y = 0;
    for (double t : crossings) {
        const double angle = 2 * pi * (t - guess) / ui;
        x += std::cos(angle);
        y += std::sin(angle);
    }
    return guess + std::atan2(y, x) / (2 * pi) * ui;
}

}  // namespace taprill
