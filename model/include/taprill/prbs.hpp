// PRBS7 (x^7 + x^6 + 1), the pattern of every read in the benches and the logic.
#pragma once

#include <cstdint>
#include <vector>

namespace taprill {

class Prbs7 {
public:
    explicit Prbs7(std::uint8_t state = 0x7f);
    int next();
    std::vector<int> take(std::size_t count);
    std::uint8_t state() const { return state_; }

private:
    std::uint8_t state_;
};

}  // namespace taprill
