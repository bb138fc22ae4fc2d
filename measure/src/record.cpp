#include "taprill/record.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace taprill {

namespace {

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string& word, double& value)
{
    std::size_t used = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        return false;
    }
    return used == word.size() && std::isfinite(value);
}

std::string format(double value)
{
    std::ostringstream out;
    out << std::setprecision(10) << value;
    return out.str();
}

}  // namespace

Record Record::read(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    std::stringstream text;
    text << in.rdbuf();
    return parse(text.str(), path);
}

Record Record::parse(const std::string& text, const std::string& origin)
{
    Record record;
    record.origin_ = origin;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        const auto equals = line.find('=');
        const std::string key = equals == std::string::npos ? "" : trim(line.substr(0, equals));
        if (key.empty() || key.find_first_of(" \t") != std::string::npos)
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": expected 'key = value', got '" + line + "'");
        std::istringstream words(line.substr(equals + 1));
        std::vector<std::string> values;
        for (std::string word; words >> word;)
            values.push_back(word);
        if (values.empty())
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": " + key + " has no value");
        if (record.find(key))
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": " + key + " is given twice");
        record.entries_.emplace_back(key, values);
    }
    return record;
}

const std::vector<std::string>* Record::find(const std::string& key) const
{
    for (const auto& entry : entries_)
        if (entry.first == key)
            return &entry.second;
    return nullptr;
}

std::vector<std::string>& Record::slot(const std::string& key)
{
    for (auto& entry : entries_)
        if (entry.first == key)
            return entry.second;
    entries_.emplace_back(key, std::vector<std::string>{});
    return entries_.back().second;
}

bool Record::has(const std::string& key) const
{
    return find(key) != nullptr;
}

std::vector<double> Record::numbers(const std::string& key) const
{
    const auto* words = find(key);
    if (!words)
        throw std::runtime_error(origin_ + ": no entry " + key);
    std::vector<double> values;
    for (const auto& word : *words) {
        double value = 0;
        if (!parse_number(word, value))
            throw std::runtime_error(origin_ + ": " + key + " holds '" + word + "', which is not a finite number");
        values.push_back(value);
    }
    return values;
}

std::vector<double> Record::numbers(const std::string& key, std::size_t count) const
{
    auto values = numbers(key);
    if (values.size() != count)
        throw std::runtime_error(origin_ + ": " + key + " has " + std::to_string(values.size()) + " values, not " + std::to_string(count));
    return values;
}

double Record::number(const std::string& key) const
{
    return numbers(key, 1).front();
}

std::string Record::word(const std::string& key) const
{
    const auto* words = find(key);
    if (!words)
        throw std::runtime_error(origin_ + ": no entry " + key);
    if (words->size() != 1)
        throw std::runtime_error(origin_ + ": " + key + " must be a single word");
    return words->front();
}

void Record::set(const std::string& key, double value)
{
    set(key, std::vector<double>{value});
}

void Record::set(const std::string& key, const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("refusing an empty value for " + key);
    auto& words = slot(key);
    words.clear();
    for (double value : values) {
        if (!std::isfinite(value))
            throw std::runtime_error(key + " is not finite");
        words.push_back(format(value));
    }
}

void Record::set(const std::string& key, const std::string& word)
{
    if (word.empty() || word.find_first_of(" \t\n#=") != std::string::npos)
        throw std::runtime_error(key + ": a word has no blanks, '#' or '='");
    slot(key) = {word};
}

void Record::merge(const Record& other)
{
    for (const auto& entry : other.entries_)
        slot(entry.first) = entry.second;
}

std::string Record::text() const
{
    std::ostringstream out;
    for (const auto& entry : entries_) {
        out << entry.first << " =";
        for (const auto& word : entry.second)
            out << ' ' << word;
        out << '\n';
    }
    return out.str();
}

void Record::write(const std::string& path) const
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(path + ": cannot write");
    out << text();
    if (!out)
        throw std::runtime_error(path + ": write failed");
}

}  // namespace taprill
