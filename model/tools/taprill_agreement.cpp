// Model eye against the transistor lane's, on the bits the lane ran.
#include <exception>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "taprill/figures.hpp"

int main(int argc, char** argv)
{
    using namespace taprill;
    if (argc < 4) {
        std::cerr << "usage: taprill_agreement CHARACTERISATION SENT LANE_FIGURES [SENT]...\n";
        return 2;
    }
    try {
        const auto parameters = LinkParameters::from(Record::read(argv[1]));

        // one sent record for each lane run, the first before the lane's figures
        std::vector<std::vector<SentRead>> runs{sent_reads(Record::read(argv[2]))};
        for (int i = 4; i < argc; ++i)
            runs.push_back(sent_reads(Record::read(argv[i])));
        const auto lane_figures = Record::read(argv[3]);
        const auto model = model_eyes_of_runs_mv(parameters, runs);
        std::map<int, double> lane;
        for (const auto& [rank, height] : model)
            lane[rank] = lane_figures.number("rank" + std::to_string(rank) + "_eye_mv");
        const auto agreement = eye_agreement(model, lane);
        for (const auto& [rank, height] : model) {
            const std::string prefix = "rank" + std::to_string(rank) + "_";
            std::cout << "model_" << prefix << "eye_mv = " << height << '\n'
                      << prefix << "eye_model_error_pct = " << agreement.error_pct.at(rank) << '\n';
        }
        std::cout << "eye_model_error_pct = " << agreement.worst_pct << '\n'
                  << "eye_model_worst_rank = " << agreement.worst_rank << '\n';
    } catch (const std::exception& error) {
        std::cerr << "taprill_agreement: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
