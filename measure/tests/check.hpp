// Minimal checks for the ctest programs.
#pragma once

#include <cmath>
#include <exception>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace check {

inline int& failures()
{
    static int count = 0;
    return count;
}

inline std::vector<std::pair<std::string, std::function<void()>>>& cases()
{
    static std::vector<std::pair<std::string, std::function<void()>>> all;
    return all;
}

struct Register {
    Register(const std::string& name, std::function<void()> body) { cases().emplace_back(name, std::move(body)); }
};

inline void fail(const std::string& where, const std::string& what)
{
    ++failures();
    std::cerr << where << ": " << what << '\n';
}

inline int run()
{
    for (const auto& [name, body] : cases()) {
        const int before = failures();
        try {
            body();
        } catch (const std::exception& error) {
            fail(name, std::string("unexpected exception: ") + error.what());
        }
        std::cout << (failures() == before ? "pass " : "FAIL ") << name << '\n';
    }
    return failures() == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK_JOIN2(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN2(a, b)
#define TEST_CASE(name) \
    static void CHECK_JOIN(test_, __LINE__)(); \
    static check::Register CHECK_JOIN(register_, __LINE__)(name, CHECK_JOIN(test_, __LINE__)); \
    static void CHECK_JOIN(test_, __LINE__)()

#define CHECK(condition) \
    do { \
        if (!(condition)) \
            check::fail(std::string(__FILE__) + ":" + std::to_string(__LINE__), "failed " #condition); \
    } while (0)

#define CHECK_NEAR(value, expected, tolerance) \
    do { \
        const double got_ = (value), want_ = (expected); \
        if (!(std::fabs(got_ - want_) <= (tolerance))) { \
            std::ostringstream text_; \
            text_ << #value " = " << got_ << ", expected " << want_; \
            check::fail(std::string(__FILE__) + ":" + std::to_string(__LINE__), text_.str()); \
        } \
    } while (0)

// The expression must throw, and the message must contain the given text.
#define CHECK_THROWS(expression, text) \
    do { \
        bool thrown_ = false; \
        try { \
            (void)(expression); \
        } catch (const std::exception& error_) { \
            thrown_ = true; \
            if (std::string(error_.what()).find(text) == std::string::npos) \
                check::fail(std::string(__FILE__) + ":" + std::to_string(__LINE__), \
                            std::string("message '") + error_.what() + "' lacks '" + (text) + "'"); \
        } \
        if (!thrown_) \
            check::fail(std::string(__FILE__) + ":" + std::to_string(__LINE__), "no exception from " #expression); \
    } while (0)

#define TEST_MAIN() \
    int main() { return check::run(); }
