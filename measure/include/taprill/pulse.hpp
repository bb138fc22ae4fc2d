// Pulse responses fitted by least squares to a front-end run's waves and the bits sent.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "taprill/record.hpp"
#include "taprill/waveform.hpp"

namespace taprill {

struct SentBurst {
    int group = 0;           // one response is fitted for each group (a rank's stub)
    double edge0_ps = 0;     // bit 0 leaves the DRAM; bit k follows k UI later
    std::array<int, 16> bits{};
};

struct PulseFitPlan {
    double ui_ps = 625;
    double step_ps = 625.0 / 16;
    int fit_taps = 192;      // taps fitted from the DRAM edge on
    int keep_taps = 128;     // taps kept from the response's onset
    double sample_ps = 625.0 / 32;
    double from_ps = 0, to_ps = 0;   // window of the run that is fitted
    double max_residual = 0.05;      // rms residual over the largest tap, or the fit is refused
};

struct PulseFit {
    double one = 0;                        // level with the bus at its 1 level, in the wave's unit
    std::vector<double> start_ps;          // first kept tap after the DRAM edge, by group
    std::vector<std::vector<double>> taps; // drop below the 1 level for one 0 bit, by group
    double residual_rms = 0;
};

// v(t) = one - sum over groups, bursts and 0 bits k of q_group(t - edge0 - k UI); each q is
// linear between taps step_ps apart from the DRAM edge on, fitted jointly over the window.
PulseFit fit_pulses(const Waveform& wave, const std::vector<SentBurst>& bursts, int groups, const PulseFitPlan& plan);

// Keys of the link model from a front-end run (columns dq ctle_p ctle_n vref): the responses
// of channel `channel` (one_dimm or two_dimm), rank 0 on the near stub and rank 1 on the far stub,
// its 1 level, the VREF of the run, the CTLE's DC gain and each rank's DRAM edge after the command.
Record analyse_pulse(const WaveTable& waves, const Record& sent, const std::string& channel);

}  // namespace taprill
