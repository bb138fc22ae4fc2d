#include <string>

#include "check.hpp"
#include "taprill/figures.hpp"
#include "taprill/link.hpp"
#include "taprill/run.hpp"
#include "taprill/standin.hpp"

TEST_MAIN()
