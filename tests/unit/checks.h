#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

namespace checks {

inline int passed = 0;
inline int failed = 0;

constexpr double pi = 3.14159265358979323846;
constexpr double ns = 1e-9;

inline void check(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("FAIL %s\n", what.c_str());
}

inline void check_near(double actual, double expected, double tolerance, const std::string& what)
{
    char values[96];
    std::snprintf(values, sizeof values, " (got %.12g, expected %.12g)", actual, expected);
    check(std::fabs(actual - expected) <= tolerance, what + values);
}

template <typename Error, typename Action>
void check_throws(Action action, const std::string& what)
{
    try {
        action();
    } catch (const Error&) {
        ++passed;
        return;
    } catch (...) {
    }
    ++failed;
    std::printf("FAIL %s does not raise the expected error\n", what.c_str());
}

// a test that throws counts as one failure and the others still run
template <typename Test>
void run(const std::string& name, Test test)
{
    try {
        test();
    } catch (const std::exception& error) {
        ++failed;
        std::printf("FAIL %s stopped on: %s\n", name.c_str(), error.what());
    }
}

inline int summary()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}
