#include "taprill/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace taprill {

double Waveform::at(double t) const
{
    if (time.empty() || t < time.front() || t > time.back())
        throw std::out_of_range(name + ": time " + std::to_string(t) + " lies outside the run");
    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    const std::size_t i = std::clamp<std::size_t>(upper - time.begin(), 1, time.size() - 1);
    const double span = time[i] - time[i - 1];
    const double share = span > 0 ? (t - time[i - 1]) / span : 1.0;
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

WaveTable WaveTable::read(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    std::stringstream text;
    text << in.rdbuf();
    return parse(text.str(), path);
}

WaveTable WaveTable::parse(const std::string& text, const std::string& origin)
{
    WaveTable table;
    table.origin_ = origin;
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line))
        throw std::runtime_error(origin + ": empty, no header of vector names");
    std::istringstream header(line);
    std::vector<std::string> names;
    for (std::string word; header >> word;)
        names.push_back(word);
    if (names.size() < 2 || (names.front() != "time" && names.front() != "frequency"))
        throw std::runtime_error(origin + ": the first line must name the scale (time or frequency) and the vectors "
                                 "(wrdata with wr_singlescale and wr_vecnames)");
    for (std::size_t i = 1; i < names.size(); ++i)
        table.columns_.push_back({names[i], {}, {}});
    int number = 1;
    while (std::getline(lines, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream words(line);
        std::vector<double> row;
        for (std::string word; words >> word;) {
            std::size_t used = 0;
            double value = 0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                throw std::runtime_error(origin + ":" + std::to_string(number) + ": '" + word + "' is not a number");
            row.push_back(value);
        }
        if (row.size() != names.size())
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": " + std::to_string(row.size()) + " columns, the header names "
                                     + std::to_string(names.size()));
        if (!table.columns_.front().time.empty() && row[0] < table.columns_.front().time.back())
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": the scale runs backwards (one wrdata per file)");
        for (std::size_t i = 1; i < row.size(); ++i) {
            table.columns_[i - 1].time.push_back(row[0]);
            table.columns_[i - 1].value.push_back(row[i]);
        }
    }
    if (table.columns_.front().time.size() < 2)
        throw std::runtime_error(origin + ": fewer than two time points");
    return table;
}

bool WaveTable::has(const std::string& name) const
{
    return std::any_of(columns_.begin(), columns_.end(), [&](const Waveform& wave) { return wave.name == name; });
}

const Waveform& WaveTable::operator[](const std::string& name) const
{
    for (const auto& wave : columns_)
        if (wave.name == name)
            return wave;
    throw std::runtime_error(origin_ + ": no vector " + name);
}

std::vector<double> crossings(const Waveform& wave, double level, Edge edge, double from, double to)
{
    std::vector<double> found;
    for (std::size_t i = 1; i < wave.time.size(); ++i) {
        const double a = wave.value[i - 1] - level, b = wave.value[i] - level;
        const bool up = a < 0 && b >= 0, down = a >= 0 && b < 0;
        if (!(edge == Edge::rising ? up : edge == Edge::falling ? down : up || down))
            continue;
        const double t = wave.time[i - 1] + (wave.time[i] - wave.time[i - 1]) * a / (a - b);
        if (t >= from && t <= to)
            found.push_back(t);
    }
    return found;
}

Waveform difference(const Waveform& a, const Waveform& b)
{
    Waveform out{a.name + "-" + b.name, a.time, a.value};
    for (std::size_t i = 0; i < a.time.size(); ++i)
        out.value[i] -= b.at(a.time[i]);
    return out;
}

double integral(const Waveform& wave, double from, double to)
{
    if (from < wave.start() || to > wave.end() || !(to > from))
        throw std::out_of_range(wave.name + ": the window lies outside the run or is empty");
    double sum = 0;
    double last_t = from, last_v = wave.at(from);
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (wave.time[i] <= from)
            continue;
        const double t = std::min(wave.time[i], to);
        const double v = t == wave.time[i] ? wave.value[i] : wave.at(t);
        sum += 0.5 * (v + last_v) * (t - last_t);
        last_t = t;
        last_v = v;
        if (wave.time[i] >= to)
            break;
    }
    return sum;
}

}  // namespace taprill
