// ============================================================================
// test_pi_code.cpp  interpolator control mapping
// ============================================================================
#include "../model/pi_code.hpp"
#include "check.hpp"

int main() {
    using namespace pi_code;

    // quadrant ends
    CHECK(cells_on_q(controls(0)) == 0 && !controls(0).sign_i && !controls(0).sign_q);
    CHECK(cells_on_q(controls(16)) == 16 && controls(16).sign_i && !controls(16).sign_q);
    CHECK(cells_on_q(controls(32)) == 0 && controls(32).sign_i && controls(32).sign_q);
    CHECK(cells_on_q(controls(48)) == 16 && !controls(48).sign_i && controls(48).sign_q);
    CHECK(cells_on_q(controls(5)) == 5 && controls(5).cell[4] && !controls(5).cell[5]);
    CHECK(cells_on_q(controls(21)) == 11 && !controls(21).cell[4] && controls(21).cell[5]);

    // cells move one a code, all the way round
    for (int code = 0; code < codes; ++code) {
        auto a = controls(code), b = controls(wrap(code + 1));
        int moved = 0;
        for (int k = 0; k < cells; ++k) moved += a.cell[k] != b.cell[k];
        CHECK(moved == 1);
    }

    // each update toggles one control, and a sign only while its phasor is empty
    for (int code = 0; code < codes; ++code) {
        for (int direction : {+1, -1}) {
            int to = wrap(code + direction);
            auto path = step(code, to);
            Controls previous = controls(code);
            int toggles = 0;
            for (const auto& state : path) {
                int d = distance(previous, state);
                CHECK(d <= 1);
                toggles += d;
                if (previous.sign_i != state.sign_i) CHECK(cells_on_q(state) == cells);
                if (previous.sign_q != state.sign_q) CHECK(cells_on_q(state) == 0);
                previous = state;
            }
            CHECK(distance(previous, controls(to)) == 0);
            CHECK(toggles == distance(controls(code), controls(to)));
        }
    }

    CHECK(wrap(-1) == 63 && wrap(64) == 0 && wrap(80) == 16);
    CHECK(distance_codes(63, 0) == 1 && distance_codes(0, 63) == 1 && distance_codes(3, 7) == 4);
    CHECK_THROWS(step(3, 5));
    CHECK_THROWS(controls(64));
    CHECK_THROWS(controls(-1));
    return check::summary("pi_code");
}
