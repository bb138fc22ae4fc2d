// Link model: training through the logic and mission reads in every mode case.
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <ctime>
#include <exception>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "taprill/figures.hpp"
#include "taprill/run.hpp"
#include "taprill/standin.hpp"
#ifdef TAPRILL_HAVE_RTL
#include "taprill/verilated_logic.hpp"
#endif

namespace {

int usage()
{
    std::cerr << "usage: taprill_link CHARACTERISATION [codes=FILE] [bits=N] [cases=1D1R,2D1R1R,...] [logic=rtl|stand-in]\n"
                 "                    [seed=N] [spread_ps=PS] [bathtub_bits=N]\n";
    return 2;
}

// The whole word must be the number, so that bits=1e6x is refused rather than read as 1e6.
double number(const std::string& key, const std::string& text)
{
    std::istringstream in(text);
    double value = 0;
    if (!(in >> value) || !(in >> std::ws).eof() || !std::isfinite(value))
        throw std::invalid_argument(key + "=" + text + " is not a number");
    return value;
}

long count(const std::string& key, const std::string& text)
{
    const double value = number(key, text);
    if (value < 0 || value != std::floor(value) || value > 1e15)
        throw std::invalid_argument(key + "=" + text + " is not a count");
    return static_cast<long>(value);
}

std::vector<std::string> split(const std::string& text)
{
    std::vector<std::string> out;
    std::istringstream words(text);
    for (std::string word; std::getline(words, word, ',');)
        if (!word.empty())
            out.push_back(word);
    return out;
}

}  // namespace

int main(int argc, char** argv)
{
    using namespace taprill;
    if (argc < 2)
        return usage();
    try {
        std::string codes_path, logic_name;
        long bits = 1000000;
        unsigned seed = 1;
        double spread = 900;
        std::size_t bathtub_bits = 40000;
        std::vector<std::string> names;
        for (int i = 2; i < argc; ++i) {
            const std::string word = argv[i];
            const auto equals = word.find('=');
            if (equals == std::string::npos)
                return usage();
            const std::string key = word.substr(0, equals), value = word.substr(equals + 1);
            if (key == "codes")
                codes_path = value;
            else if (key == "bits")
                bits = count(key, value);
            else if (key == "cases")
                names = split(value);
            else if (key == "logic")
                logic_name = value;
            else if (key == "seed")
                seed = static_cast<unsigned>(count(key, value));
            else if (key == "spread_ps")
                spread = number(key, value);
            else if (key == "bathtub_bits")
                bathtub_bits = static_cast<std::size_t>(count(key, value));
            else
                return usage();
        }
        if (bits == 0)
            throw std::invalid_argument("bits=0 reads nothing");

        const auto parameters = LinkParameters::from(Record::read(argv[1]));
        for (const auto& note : parameters.notes)
            std::cerr << "taprill_link: " << note << '\n';

#ifdef TAPRILL_HAVE_RTL
        if (logic_name.empty())
            logic_name = "rtl";
#else
        if (logic_name.empty() || logic_name == "rtl") {
            if (logic_name == "rtl")
                throw std::runtime_error("this build has no Verilated taprill_top");
            logic_name = "stand-in";
            std::cerr << "taprill_link: no Verilated taprill_top in this build, the C++ stand-in trains instead\n";
        }
#endif
        LogicFactory factory;
        if (logic_name == "stand-in")
            factory = [&](const ModeCase& mode, const LaneFaults& faults) { return std::make_unique<StandInLogic>(mode_characterisation(parameters, mode, faults)); };
#ifdef TAPRILL_HAVE_RTL
        else if (logic_name == "rtl")
            factory = [](const ModeCase&, const LaneFaults&) { return make_verilated_logic(); };
#endif
        else
            throw std::runtime_error("unknown logic " + logic_name);

        const auto table = mode_table(spread);
        if (names.empty())
            for (const auto& mode : table)
                names.push_back(mode.name);
        for (const auto& name : names)
            mode_case(table, name);
        if (!codes_path.empty() && std::find(names.begin(), names.end(), "2D1R1R") == names.end())
            throw std::invalid_argument("codes= writes the codes of the 2D1R1R case, which cases= leaves out");

        CaseOptions options;
        options.bits = bits;
        options.seed = seed;
        options.bathtub_bits = bathtub_bits;
        double train_us = 0, margin = 1, eye = 0;
        long errors = 0, case_bits = -1;
        int gap_over = 0, cases = 0, untrained = 0;
        bool have_lane_codes = false;
        Codes lane_codes;
        std::uint32_t lane_case_flags = 0;
        for (const auto& name : names) {
            const auto& mode = mode_case(table, name);
            const auto result = run_case(factory, parameters, mode, options);
            std::cerr << "taprill_link: " << name << ": " << (result.trained ? "trained" : result.failed ? "training failed" : "training unfinished") << " in "
                      << result.train_us << " us, flags " << reg::flag_names(result.flags) << ", " << result.check.bits
                      << " bits, " << result.errors << " errors (logic " << result.logic_errors << " in " << result.logic_bits
                      << "), gap " << result.gap_tck << " tCK, margin " << result.margin_ui << " UI, " << result.cpu_s
                      << " CPU-s\n";

            // A failed training with its flags is a result. A logic that hangs has given none.
            if (!result.trained && !result.failed)
                throw std::runtime_error(name + ": the logic neither finished nor failed its training in "
                                         + std::to_string(options.train_limit_cycles) + " cycles");
            if (result.trained && !result.mission_ended)
                throw std::runtime_error(name + ": the logic did not end its mission reads in time");

            const std::string prefix = "case_" + name + "_";
            std::cout << prefix << "trained = " << (result.trained ? 1 : 0) << '\n'
                      << prefix << "flags = " << result.flags << '\n';
            if (name == "2D1R1R")
                lane_case_flags = result.flags;

            // A case that did not train has no training time and read nothing, so its other figures are left out.
            if (!result.trained) {
                ++untrained;
                errors += options.bits;
                case_bits = 0;
                margin = 0;
                continue;
            }
            std::cout << prefix << "train_us = " << result.train_us << '\n'
                      << prefix << "bits = " << result.check.bits << '\n'
                      << prefix << "errors = " << result.errors << '\n'
                      << prefix << "gap_tck = " << result.gap_tck << '\n'
                      << prefix << "margin_ui = " << result.margin_ui << '\n'
                      << prefix << "odt_faults = " << result.odt_faults << '\n'
                      << prefix << "switch_hits = " << result.switch_hits << '\n';
            ++cases;
            train_us = std::max(train_us, result.train_us);
            // the model has no response for a bus with the wrong termination, so its bits count as lost
            errors += result.odt_faults > 0 ? std::max(result.check.bits, options.bits) : result.errors;
            case_bits = case_bits < 0 ? result.check.bits : std::min(case_bits, result.check.bits);
            gap_over = std::max(gap_over, result.gap_tck - options.tccd);
            margin = std::min(margin, result.margin_ui);
            if (name == "2D1R1R") {
                Characterisation pair = parameters.measured;
                pair.ranks.resize(2);
                lane_codes = codes_found(pair, result.taken, result.vref_code, result.trim_rise, result.trim_fall, result.gap_tck,
                                         options.tccd, result.cpt);
                have_lane_codes = true;
                eye = model_eye_mv(parameters, result.gap_tck);
            }
        }

        // An untrained 2D1R1R case still writes the codes file, with a comment and no codes, so that
        // an older file cannot stand in for it.
        if (!codes_path.empty() && have_lane_codes) {
            lane_codes.record().write(codes_path);
        } else if (!codes_path.empty()) {
            std::ofstream file(codes_path);
            file << "# no codes: the logic did not train the 2D1R1R case at a rank spread of " << spread << " ps (flags "
                 << reg::flag_names(lane_case_flags) << ")\n";
            if (!file.flush())
                throw std::runtime_error(codes_path + ": cannot write");
        }
        std::cerr << "taprill_link: margin_ui is an estimate, extrapolated to 1e-12 from the first " << bathtub_bits
                  << " sampled bits of each case with Gaussian noise of " << parameters.noise_mv << " mV and jitter of "
                  << parameters.jitter_ps << " ps rms assumed; zero errors in " << std::max(0L, case_bits)
                  << " bits is no measured error rate\n";
        // A case that never trained has no training time or gap, so neither figure is printed
        // rather than the worst of the cases that did.
        std::cout << "logic_rtl = " << (logic_name == "rtl" ? 1 : 0) << '\n'
                  << "untrained_cases = " << untrained << '\n';
        if (untrained == 0)
            std::cout << "train_us = " << train_us << '\n' << "gap_over_base_tck = " << gap_over << '\n';
        else
            std::cerr << "taprill_link: " << untrained << " case(s) did not train, so train_us and gap_over_base_tck are not given\n";
        std::cout << "errors = " << errors << '\n'
                  << "case_bits = " << std::max(0L, case_bits) << '\n'
                  << "cases = " << cases << '\n'
                  << "margin_ui = " << margin << '\n'
                  << "noise_mv = " << parameters.noise_mv << '\n'
                  << "noise_assumed = " << (parameters.noise_assumed ? 1 : 0) << '\n'
                  << "jitter_ps = " << parameters.jitter_ps << '\n';
        if (have_lane_codes)
            std::cout << "eye_mv = " << eye << '\n';
        std::cout << "cpu_s = " << static_cast<double>(std::clock()) / CLOCKS_PER_SEC << '\n';
    } catch (const std::exception& error) {
        std::cerr << "taprill_link: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
