// An integrator's program against the installed package: one mode case trained and read.
#include <exception>
#include <iostream>
#include <memory>

#include "taprill/run.hpp"
#include "taprill/standin.hpp"
#ifdef TAPRILL_HAVE_RTL
#include "taprill/verilated_logic.hpp"
#endif

int main(int argc, char** argv)
{
    using namespace taprill;
    if (argc != 2) {
        std::cerr << "usage: consumer CHARACTERISATION\n";
        return 2;
    }
    try {
        const auto parameters = LinkParameters::from(Record::read(argv[1]));
#ifdef TAPRILL_HAVE_RTL
        LogicFactory factory = [](const ModeCase&, const LaneFaults&) { return make_verilated_logic(); };
        std::cout << "logic = rtl\n";
#else
        LogicFactory factory = [&](const ModeCase& mode, const LaneFaults& faults) {
            return std::make_unique<StandInLogic>(mode_characterisation(parameters, mode, faults));
        };
        std::cout << "logic = stand-in\n";
#endif
        CaseOptions options;
        options.bits = 20000;
        const auto table = mode_table();
        const auto result = run_case(factory, parameters, mode_case(table, "2D1R1R"), options);
        std::cout << "trained = " << result.trained << '\n'
                  << "bits = " << result.check.bits << '\n'
                  << "errors = " << result.errors << '\n'
                  << "gap_tck = " << result.gap_tck << '\n';
        return result.trained ? 0 : 1;
    } catch (const std::exception& error) {
        std::cerr << "consumer: " << error.what() << '\n';
        return 1;
    }
}
