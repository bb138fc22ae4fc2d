// Waveforms written by ngspice's wrdata (wr_singlescale and wr_vecnames set); the scale is time or frequency.
#pragma once

#include <string>
#include <vector>

namespace taprill {

struct Waveform {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const;
    double start() const { return time.front(); }
    double end() const { return time.back(); }
};

class WaveTable {
public:
    static WaveTable read(const std::string& path);
    static WaveTable parse(const std::string& text, const std::string& origin);

    const Waveform& operator[](const std::string& name) const;
    bool has(const std::string& name) const;
    const std::vector<Waveform>& all() const { return columns_; }

private:
    std::string origin_;
    std::vector<Waveform> columns_;
};

enum class Edge { rising, falling, both };

// Times where the waveform crosses level, linearly interpolated, inside [from, to].
std::vector<double> crossings(const Waveform& wave, double level, Edge edge, double from = -1e300, double to = 1e300);

// a - b on a's time points.
Waveform difference(const Waveform& a, const Waveform& b);

// Trapezoidal integral over [from, to].
double integral(const Waveform& wave, double from, double to);

}  // namespace taprill
