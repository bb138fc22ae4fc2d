// Key = value files shared by the benches, the measurements and the reference routine.
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace taprill {

// One entry per line: `key = value value ...`, with `#` starting a comment.
// A value is a list of numbers or a single word.
class Record {
public:
    static Record read(const std::string& path);
    static Record parse(const std::string& text, const std::string& origin);

    bool has(const std::string& key) const;
    double number(const std::string& key) const;
    std::vector<double> numbers(const std::string& key) const;
    std::vector<double> numbers(const std::string& key, std::size_t count) const;
    std::string word(const std::string& key) const;

    void set(const std::string& key, double value);
    void set(const std::string& key, const std::vector<double>& values);
    void set(const std::string& key, const std::string& word);
    void merge(const Record& other);

    std::string text() const;
    void write(const std::string& path) const;
    const std::string& origin() const { return origin_; }

private:
    const std::vector<std::string>* find(const std::string& key) const;
    std::vector<std::string>& slot(const std::string& key);

    std::string origin_;
    std::vector<std::pair<std::string, std::vector<std::string>>> entries_;
};

}  // namespace taprill
