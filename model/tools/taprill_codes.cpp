// Codes from a characterisation record, by the reference arithmetic.
#include <cstdlib>
#include <exception>
#include <iostream>
#include <string>

#include "taprill/reference.hpp"

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "usage: taprill_codes CHARACTERISATION [tccd=N] [guard=N] [lead=TCK]\n";
        return 2;
    }
    try {
        taprill::Settings settings;
        for (int i = 2; i < argc; ++i) {
            const std::string word = argv[i];
            const auto equals = word.find('=');
            if (equals == std::string::npos)
                throw std::runtime_error("expected NAME=VALUE, got " + word);
            const std::string name = word.substr(0, equals), value = word.substr(equals + 1);
            if (name == "tccd")
                settings.tccd = std::stoi(value);
            else if (name == "guard")
                settings.guard = std::stoi(value);
            else if (name == "lead")
                settings.gate_lead_tck = std::stod(value);
            else
                throw std::runtime_error("unknown setting " + name);
        }
        const auto measured = taprill::Characterisation::from(taprill::Record::read(argv[1]));
        std::cout << taprill::reference_codes(measured, settings).record().text();
    } catch (const std::exception& error) {
        std::cerr << "taprill_codes: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
