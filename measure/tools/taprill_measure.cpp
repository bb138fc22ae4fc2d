// Figures from ngspice runs of the benches; prints `name = value` lines.
#include <exception>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "taprill/analysis.hpp"
#include "taprill/pulse.hpp"
#include "taprill/trim.hpp"
#include "taprill/delay.hpp"

namespace {

int usage()
{
    std::cerr << "usage: taprill_measure front WAVES SENT\n"
                 "       taprill_measure gate WAVES SENT\n"
                 "       taprill_measure table NAME WAVES PLAN\n"
                 "       taprill_measure line NAME COUNT TABLE...\n"
                 "       taprill_measure latency WAVES SENT\n"
                 "       taprill_measure burst WAVES PLAN\n"
                 "       taprill_measure slicer LOG\n"
                 "       taprill_measure trim LOG\n"
                 "       taprill_measure interpolation LOG\n"
                 "       taprill_measure vref LOG\n"
                 "       taprill_measure rusage NAME LOG\n"
                 "       taprill_measure combine PARTS\n"
                 "       taprill_measure lane WAVES SENT CODES CHARACTERISATION [WAVES SENT]...\n"
                 "       taprill_measure pulse one_dimm|two_dimm WAVES SENT\n";
    return 2;
}

std::string text_of(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

int main(int argc, char** argv)
{
    using namespace taprill;
    if (argc < 3)
        return usage();
    const std::string what = argv[1];
    try {
        Record out;
        if (what == "vref" && argc == 3)
            out = analyse_vref(text_of(argv[2]), argv[2]);
        else if (what == "interpolation" && argc == 3)
            out = check_interpolation(text_of(argv[2]), argv[2], {0, 16, 31, 48, 63});
        else if (what == "trim" && argc == 3)
            out = analyse_trim(text_of(argv[2]), argv[2]);
        else if (what == "slicer" && argc == 3)
            out = analyse_slicer(text_of(argv[2]), argv[2]);
        else if (what == "rusage" && argc == 4)
            out = analyse_rusage(text_of(argv[3]), argv[3], argv[2]);
        else if (what == "combine" && argc == 3)
            out = combine(Record::read(argv[2]));
        else if (what == "line" && argc >= 5) {
            std::vector<Record> slices;
            for (int i = 4; i < argc; ++i)
                slices.push_back(Record::read(argv[i]));
            std::size_t used = 0;
            const int count = std::stoi(argv[3], &used);
            if (used != std::string(argv[3]).size())
                return usage();
            out = analyse_line(slices, argv[2], count);
        } else if (what == "latency" && argc == 4)
            out = analyse_latency(WaveTable::read(argv[2]), Record::read(argv[3]));
        else if (what == "burst" && argc == 4)
            out = analyse_burst(WaveTable::read(argv[2]), Record::read(argv[3]));
        else if (what == "table" && argc == 5)
            out = analyse_table(WaveTable::read(argv[3]), Record::read(argv[4]), argv[2]);
        else if (what == "pulse" && argc == 5)
            out = analyse_pulse(WaveTable::read(argv[3]), Record::read(argv[4]), argv[2]);
        else if (what == "lane" && argc >= 6) {
            if (argc % 2 != 0)
                throw std::runtime_error("an odd number of names (" + std::to_string(argc - 6)
                                         + ") follows CHARACTERISATION, but each further run needs its WAVES and its SENT file");
            std::vector<WaveTable> waves{WaveTable::read(argv[2])};
            std::vector<Record> sent{Record::read(argv[3])};
            for (int i = 6; i < argc; i += 2) {
                waves.push_back(WaveTable::read(argv[i]));
                sent.push_back(Record::read(argv[i + 1]));
            }
            std::vector<LanePiece> pieces;
            for (std::size_t i = 0; i < waves.size(); ++i)
                pieces.push_back({waves[i], sent[i]});
            out = analyse_lane(pieces, Record::read(argv[4]), Record::read(argv[5]));
        }
        else if (argc == 4 && (what == "front" || what == "gate")) {
            const auto waves = WaveTable::read(argv[2]);
            const auto record = Record::read(argv[3]);
            out = what == "front" ? analyse_front(waves, record) : analyse_gate(waves, record);
        } else
            return usage();
        std::cout << out.text();
    } catch (const std::exception& error) {
        std::cerr << "taprill_measure " << what << ": " << error.what() << '\n';
        return 1;
    }
    return 0;
}
