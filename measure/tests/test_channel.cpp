// The channel's transient pulse against the inverse transform of its ac response.
#include <cmath>
#include <complex>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <unistd.h>

#include "check.hpp"
#include "taprill/waveform.hpp"

namespace {

std::string root;

constexpr double pi = 3.14159265358979323846;
constexpr double width = 625e-12, edge = 50e-12, delay = 1e-9;

double sinc(double x)
{
    return x == 0 ? 1 : std::sin(pi * x) / (pi * x);
}

// Spectrum of the deck's trapezoid: 625 ps between its 50% points, 50 ps edges, from 1 ns.
std::complex<double> pulse_spectrum(double f)
{
    return width * sinc(f * width) * sinc(f * edge) * std::polar(1.0, -2 * pi * f * (delay + edge / 2 + width / 2));
}

// The same pulse through the channel, from the one-sided ac response by direct inverse transform.
double through_channel(const taprill::Waveform& real, const taprill::Waveform& imag, double t)
{
    const double step = real.time[1] - real.time[0];
    double sum = real.value[0] * pulse_spectrum(0).real();  // the first point stands for dc
    for (std::size_t k = 0; k < real.time.size(); ++k) {
        const double f = real.time[k];
        const std::complex<double> h(real.value[k], imag.value[k]);
        sum += 2 * (h * pulse_spectrum(f) * std::polar(1.0, 2 * pi * f * t)).real();
    }
    return sum * step;
}

struct Runs {
    taprill::WaveTable tran, ac;
};

const Runs& runs()
{
    static const Runs made = [] {
        namespace fs = std::filesystem;
        const fs::path folder = fs::temp_directory_path() / ("taprill_channel_" + std::to_string(::getpid()));
        fs::create_directories(folder);
        std::ifstream in(root + "/tests/cases/channel_fft.sp");
        if (!in)
            throw std::runtime_error("tests/cases/channel_fft.sp: cannot open");
        std::stringstream text;
        text << in.rdbuf();
        std::string deck = text.str();
        deck.replace(deck.find("@ROOT@"), 6, root);
        std::ofstream(folder / "fft.sp") << deck;
        const std::string command = "cd '" + folder.string() + "' && ngspice -b fft.sp > fft.log 2>&1";
        if (std::system(command.c_str()) != 0)
            throw std::runtime_error("ngspice failed on the channel deck, see " + (folder / "fft.log").string());
        Runs runs{taprill::WaveTable::read((folder / "tran.txt").string()), taprill::WaveTable::read((folder / "ac.txt").string())};
        fs::remove_all(folder);
        return runs;
    }();
    return made;
}

}  // namespace

TEST_CASE("transient pulse equals the inverse transform of the ac response")
{
    const auto& tran = runs().tran["v(ctrl)"];
    const auto& real = runs().ac["re"];
    const auto& imag = runs().ac["im"];
    double peak = 0, peak_time = 0, worst = 0;
    for (double t = 0; t < 15e-9; t += 5e-12) {
        const double v = tran.at(t);
        if (v > peak) {
            peak = v;
            peak_time = t;
        }
        worst = std::max(worst, std::fabs(v - through_channel(real, imag, t)));
    }
    std::cout << "peak " << peak * 1e3 << " mV, worst difference " << worst * 1e3 << " mV\n";
    CHECK(peak > 0.2);
    // a 2 mV limit on a pulse of about 280 mV catches a lost factor, a sign or a shifted delay
    CHECK(worst < 2e-3);
    CHECK_NEAR(through_channel(real, imag, peak_time), peak, 2e-3);
    CHECK(std::fabs(through_channel(real, imag, peak_time + 100e-12) - peak) > 5e-3);
}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_channel PROJECT_ROOT\n";
        return 2;
    }
    root = argv[1];
    return check::run();
}
