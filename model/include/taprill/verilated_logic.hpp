// taprill_top as Verilated from the RTL.
#pragma once

#include <memory>

#include "taprill/link.hpp"

namespace taprill {

std::unique_ptr<Logic> make_verilated_logic();

}  // namespace taprill
