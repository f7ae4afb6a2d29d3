// ============================================================================
// test_eye_margin.cpp  eye heights and openings of a known response
// ============================================================================
#include <vector>

#include "../meas/eye_margin.hpp"
#include "check.hpp"

namespace {

// x^7 + x^6 + 1 from the all-ones state
std::vector<int> prbs7() {
    std::vector<int> bits;
    unsigned state = 0x7f;
    for (int i = 0; i < dibit::prbs_period; ++i) {
        bits.push_back((state >> 6) & 1);
        unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | feedback) & 0x7f;
    }
    return bits;
}

// Piecewise-linear pulse: 0 at peak - 1 UI, main at the peak, h1 one UI
// later, 0 two UI later. Sampled at peak + x UI, the conditioned eye with
// thresholds held at +-h1 closes at x = -0.5 and +0.5, and the plain eye at
// x = -(main - h1) / (2 main) and +0.5.
std::vector<double> triangle(double main, double h1, double peak_ps, double step_ps, size_t points) {
    std::vector<double> p(points, 0.0);
    for (size_t i = 0; i < points; ++i) {
        double x = (i * step_ps - peak_ps) / 500;
        if (x > -1 && x <= 0) p[i] = main * (1 + x);
        else if (x > 0 && x <= 1) p[i] = main + (h1 - main) * x;
        else if (x > 1 && x < 2) p[i] = h1 * (2 - x);
    }
    return p;
}

dibit::Responses responses(double main_even, double main_odd, double h1) {
    dibit::Responses r;
    r.ui_ps = 500;
    r.step_ps = 5;
    r.first_ps = 0;
    r.pulse[0] = triangle(main_even, h1, 1000, 5, 601);
    r.pulse[1] = triangle(main_odd, h1, 1000, 5, 601);
    r.offset.assign(200, 0.0);
    return r;
}

}  // namespace

int main() {
    dibit::Pattern bits(prbs7());
    const long first = 0, count = dibit::prbs_period;

    // known answer, equal paths
    {
        auto r = responses(0.2, 0.2, 0.05);
        CHECK_NEAR(eye_margin::height(r, bits, 1000, first, count, true), 0.4, 1e-9);
        CHECK_NEAR(eye_margin::height(r, bits, 1000, first, count, false), 0.3, 1e-9);

        auto on = eye_margin::horizontal(r, bits, first, count, true);
        CHECK_NEAR(on.tau_ps, 1000, 1e-9);
        CHECK_NEAR(on.height, 0.4, 1e-9);
        CHECK_NEAR(on.thresholds.value[0][1], 0.05, 1e-9);
        CHECK_NEAR(on.thresholds.value[0][0], -0.05, 1e-9);
        CHECK_NEAR(on.left_ps, 750, 1e-6);
        CHECK_NEAR(on.right_ps, 1250, 1e-6);
        CHECK_NEAR(on.width_ui, 1.0, 1e-9);

        auto off = eye_margin::horizontal(r, bits, first, count, false);
        CHECK_NEAR(off.height, 0.3, 1e-9);
        CHECK_NEAR(off.thresholds.value[1][0], 0.0, 1e-9);
        CHECK_NEAR(off.left_ps, 812.5, 1e-6);
        CHECK_NEAR(off.right_ps, 1250, 1e-6);
        CHECK_NEAR(off.width_ui, 0.875, 1e-9);

        // a required margin of 0.2 V: 2 main (1 - 2|x|) = 0.2 at |x| = 0.25 with the tap
        eye_margin::Sweep sweep;
        sweep.level = 0.2;
        auto limited = eye_margin::horizontal(r, bits, first, count, true, sweep);
        CHECK_NEAR(limited.width_ui, 0.5, 1e-9);
    }

    // the worse path counts, whichever it is
    {
        auto weak_odd = responses(0.2, 0.15, 0.05);
        auto weak_even = responses(0.15, 0.2, 0.05);
        CHECK_NEAR(eye_margin::height(weak_odd, bits, 1000, first, count, true), 0.3, 1e-9);
        CHECK_NEAR(eye_margin::height(weak_even, bits, 1000, first, count, true), 0.3, 1e-9);
        CHECK_NEAR(eye_margin::height(weak_odd, bits, 1000, first, count, false), 0.2, 1e-9);
        CHECK_NEAR(eye_margin::height(weak_even, bits, 1000, first, count, false), 0.2, 1e-9);
        auto a = eye_margin::horizontal(weak_odd, bits, first, count, false);
        auto b = eye_margin::horizontal(weak_even, bits, first, count, false);
        CHECK_NEAR(a.width_ui, b.width_ui, 1e-9);
        CHECK(a.width_ui < 0.875);
    }

    // a negative h1 leaves the tap-on eye as tall and moves the thresholds
    {
        auto r = responses(0.2, 0.2, -0.05);
        auto on = eye_margin::horizontal(r, bits, first, count, true);
        CHECK_NEAR(on.height, 0.4, 1e-9);
        CHECK_NEAR(on.thresholds.value[0][1], -0.05, 1e-9);
        CHECK_NEAR(eye_margin::height(r, bits, 1000, first, count, false), 0.3, 1e-9);
    }

    // a closed eye has no width
    {
        auto r = responses(0.1, 0.1, 0.1);
        eye_margin::Sweep sweep;
        sweep.level = 0.001;
        auto off = eye_margin::horizontal(r, bits, first, count, false, sweep);
        CHECK(off.height <= 1e-12);
        CHECK_NEAR(off.width_ui, 0.0, 1e-12);
    }

    // bad input
    {
        auto r = responses(0.2, 0.2, 0.05);
        eye_margin::Sweep narrow;
        narrow.span_ui = 0.2;
        CHECK_THROWS(eye_margin::horizontal(r, bits, first, count, true, narrow));
        eye_margin::Sweep flat;
        flat.step_ps = 0;
        CHECK_THROWS(eye_margin::horizontal(r, bits, first, count, true, flat));
        CHECK_THROWS(eye_margin::height(r, bits, 1000, first, 1, true));
        CHECK_THROWS(dibit::Pattern(std::vector<int>{0, 1, 2}));
    }

    return check::summary("eye_margin");
}
