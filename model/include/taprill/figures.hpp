// Figures of a model run: the codes found, the bathtub margin and the model eye.
#pragma once

#include <vector>

#include "taprill/link.hpp"
#include "taprill/reference.hpp"

namespace taprill {

// The codes the logic used in mission reads, with the reference routine's derived figures
// (open_late, margins, sampling errors) worked out for them on the same characterisation.
Codes codes_found(const Characterisation& measured, const std::vector<Lane::Taken>& taken, int vref_code, int trim_rise,
                  int trim_fall, int gap_tck, int tccd, double cpt);

// Width of the bathtub around the sampling point where the error probability stays under
// `rate`, in UI, the narrowest over the ranks; 0 if the sampling point itself fails.
double bathtub_width_ui(const std::vector<std::vector<double>>& bathtub, double rate = 1e-12);

// Eye height (mV) of the far rank at the slicer input on the lane bench's own reads: `reads`
// reads from start_tck alternating rank 0 and rank 1 of the two-DIMM channel at gap_tck, PRBS7 from
// its all-ones state, no noise.
double model_eye_mv(const LinkParameters& parameters, int gap_tck, int start_tck = 20, int reads = 8);

}  // namespace taprill
