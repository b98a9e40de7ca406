// ============================================================================
// unit_check.hpp   pass and fail counters of the unit tests
// ============================================================================
#pragma once

#include <cmath>
#include <functional>
#include <iostream>
#include <string>

namespace unit {

inline int passed = 0;
inline int failed = 0;

inline void check(bool condition, const std::string& name)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << name << "\n";
    }
}

inline void near(double value, double expected, double tolerance, const std::string& name)
{
    bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok) std::cout << "     " << name << ": got " << value << ", expected " << expected << "\n";
    check(ok, name);
}

// Passes when the action throws Error, and only then
template <class Error>
void throws(const std::function<void()>& action, const std::string& name)
{
    bool thrown = false;
    try {
        action();
    } catch (const Error&) {
        thrown = true;
    }
    check(thrown, name);
}

inline int summary(const std::string& label)
{
    std::cout << label << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}  // namespace unit
