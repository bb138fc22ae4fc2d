// Eye opening of a sampled data waveform whose bits are known.
#pragma once

#include <vector>

#include "taprill/waveform.hpp"

namespace taprill {

struct EyeBit {
    double start = 0;  // bit boundary, s
    int value = 0;
};

struct Eye {
    double height = 0;    // best vertical opening, lowest 1 minus highest 0
    double width_ui = 0;  // phases around the best one with an open eye
    double centre = 0;    // middle of the opening at the best phase
    double phase_ui = 0;  // best phase from the bit boundary
    double left_ui = 0;   // open stretch around the best phase, from the bit boundary
    double right_ui = 0;
};

// Bits on their own waveform, for an eye over several runs.
struct EyeGroup {
    const Waveform& wave;
    std::vector<EyeBit> bits;
};

// Opening over `phases` points across one UI, from the bits' own intervals only.
Eye eye_opening(const Waveform& wave, const std::vector<EyeBit>& bits, double ui, int phases = 64);

// The same over the bits of every group, the lowest 1 and the highest 0 taken phase by phase
// across all groups.
Eye eye_opening(const std::vector<EyeGroup>& groups, double ui, int phases = 64);

// Boundary phase of a bit grid: the start of bit 0 nearest guess that best fits the crossings.
double fit_grid(const std::vector<double>& crossings, double guess, double ui);

}  // namespace taprill
