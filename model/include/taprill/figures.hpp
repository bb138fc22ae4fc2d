// Figures of a model run: the codes found, the bathtub margin and the model eye.
#pragma once

#include <map>
#include <vector>

#include "taprill/link.hpp"
#include "taprill/record.hpp"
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

// A read as the lane bench sent it: rank, data edge 0 leaving the DRAM (ps) and its 16 bits.
struct SentRead {
    int rank = 0;
    double edge0_ps = 0;
    std::vector<int> bits;
};

// The reads of a lane run's sent record (burst<i>_rank, _edge0_ps, _bits).
std::vector<SentRead> sent_reads(const Record& sent);

// Eye height (mV) of each rank at the slicer input on the given reads of the two-DIMM channel,
// every bit of each burst on a grid fitted to its own transitions, no noise.
std::map<int, double> model_eyes_mv(const LinkParameters& parameters, const std::vector<SentRead>& reads);

// The same over several lane runs, each from an idle bus on its own: each rank's eye is taken
// over its bursts of every run.
std::map<int, double> model_eyes_of_runs_mv(const LinkParameters& parameters, const std::vector<std::vector<SentRead>>& runs);

// Model eye against the lane's, rank by rank: 100 |model - lane| / lane, and the worst rank.
struct EyeAgreement {
    std::map<int, double> error_pct;
    double worst_pct = 0;
    int worst_rank = -1;
};
EyeAgreement eye_agreement(const std::map<int, double>& model_mv, const std::map<int, double>& lane_mv);

}  // namespace taprill
