// ============================================================================
// test_agreement.cpp  model against lane eye, each path apart
// ============================================================================
#include "../meas/agreement.hpp"
#include "check.hpp"

#include <cmath>

int main() {
    // known answer, worse path in both orders
    auto r = agreement::compare({400, 300}, {440, 285});
    CHECK_NEAR(r.even_pct, 10, 1e-9);
    CHECK_NEAR(r.odd_pct, 5, 1e-9);
    CHECK_NEAR(r.worst_pct, 10, 1e-9);
    r = agreement::compare({300, 400}, {285, 440});
    CHECK_NEAR(r.worst_pct, 10, 1e-9);

    // relative to the lane, not to the model
    r = agreement::compare({200, 200}, {100, 200});
    CHECK_NEAR(r.worst_pct, 50, 1e-9);
    r = agreement::compare({100, 200}, {200, 200});
    CHECK_NEAR(r.worst_pct, 100, 1e-9);

    // paths kept apart: swapped paths do not cancel
    r = agreement::compare({400, 300}, {300, 400});
    CHECK_NEAR(r.worst_pct, 100.0 / 3, 1e-9);

    // closed or garbled eyes
    CHECK_THROWS(agreement::compare({0, 300}, {300, 300}));
    CHECK_THROWS(agreement::compare({300, -5}, {300, 300}));
    CHECK_THROWS(agreement::compare({300, 300}, {NAN, 300}));
    return check::summary("agreement");
}
