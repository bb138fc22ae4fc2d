#include "taprill/prbs.hpp"

#include <stdexcept>

namespace taprill {

Prbs7::Prbs7(std::uint8_t state) : state_(state & 0x7f)
{
    if (state_ == 0)
        throw std::invalid_argument("a PRBS7 state of zero never leaves zero");
}

int Prbs7::next()
{
    const int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
    state_ = static_cast<std::uint8_t>(((state_ << 1) | bit) & 0x7f);
    return bit;
}

std::vector<int> Prbs7::take(std::size_t count)
{
    std::vector<int> bits(count);
    for (auto& bit : bits)
        bit = next();
    return bits;
}

}  // namespace taprill
