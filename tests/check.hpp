// ============================================================================
// check.hpp  minimal assertions for the unit tests
// ============================================================================
#pragma once

#include <cmath>
#include <cstdio>

namespace check {
inline int failures = 0;
inline int passes = 0;

inline int summary(const char* name) {
    std::printf("%s: %d passed, %d failed\n", name, passes, failures);
    return failures == 0 ? 0 : 1;
}
}  // namespace check

#define CHECK(condition)                                                              \
    do {                                                                              \
        if (condition) ++check::passes;                                               \
        else { ++check::failures; std::printf("%s:%d: %s\n", __FILE__, __LINE__, #condition); } \
    } while (0)

#define CHECK_NEAR(value, expected, tolerance) CHECK(std::fabs((value) - (expected)) <= (tolerance))

#define CHECK_THROWS(expression)                                     \
    do {                                                             \
        bool thrown = false;                                         \
        try { (void)(expression); } catch (const std::exception&) { thrown = true; } \
        CHECK(thrown && #expression);                                \
    } while (0)
