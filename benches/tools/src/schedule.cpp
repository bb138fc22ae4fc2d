#include "taprill/schedule.hpp"

#include <stdexcept>

namespace taprill {

std::vector<Read> alternating(int reads, const std::vector<int>& ranks, int start_tck, int gap_tck)
{
    if (reads < 1 || ranks.empty() || start_tck < 0 || gap_tck < 1)
        throw std::invalid_argument("a schedule needs reads, ranks, a start at or after zero and a positive gap");
    std::vector<Read> schedule;
    for (int index = 0; index < reads; ++index)
        schedule.push_back({ranks[index % ranks.size()], start_tck + index * gap_tck});
    return schedule;
}

}  // namespace taprill
