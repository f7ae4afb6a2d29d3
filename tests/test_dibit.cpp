// ============================================================================
// test_dibit.cpp  bit responses recovered from a synthetic front end
// ============================================================================
#include <cmath>
#include <vector>

#include "../model/dibit.hpp"
#include "check.hpp"

namespace {

const double ui = 500;
const double delay = 137;
const double offset = 0.004;

// x^7 + x^6 + 1 from the all-ones state
std::vector<int> prbs7(int count) {
    std::vector<int> bits;
    unsigned state = 0x7f;
    for (int i = 0; i < count; ++i) {
        bits.push_back((state >> 6) & 1);
        unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | feedback) & 0x7f;
    }
    return bits;
}

// Gamma-shaped responses, unequal in height, delay and width.
double gamma_pulse(double tau, double start, double width, double peak) {
    if (tau <= start) return 0;
    double x = (tau - start) / width;
    return peak * x * x * std::exp(-x) / (4 * std::exp(-2.0));
}
double even_pulse(double tau) { return gamma_pulse(tau, 900, 150, 0.20); }
double odd_pulse(double tau) { return gamma_pulse(tau, 940, 160, 0.17); }
double truth(int parity, double tau) { return parity ? odd_pulse(tau) : even_pulse(tau); }

double value_at(const std::vector<int>& bits, double t) {
    double v = offset;
    for (size_t n = 0; n < bits.size(); ++n) {
        double tau = t - delay - n * ui;
        if (tau < 0) break;
        v += (2 * bits[n] - 1) * truth(n % 2, tau);
    }
    return v;
}

struct Record {
    std::vector<double> time, vin;
};

Record synthesize(const std::vector<int>& bits, double sign = 1) {
    Record r;
    for (double t = 0; t <= delay + ui * bits.size(); t += 2) {
        r.time.push_back(t);
        r.vin.push_back(sign * value_at(bits, t));
    }
    return r;
}

}  // namespace

int main() {
    using namespace dibit;

    // least squares, known answer
    {
        auto x = least_squares({1, 0, 0, 1, 1, 1}, 3, 2, {1, 2, 3.3});
        CHECK_NEAR(x[0], 1.1, 1e-9);
        CHECK_NEAR(x[1], 2.1, 1e-9);
        CHECK_THROWS(least_squares({1, 2, 2, 4, 3, 6}, 3, 2, {1, 2, 3}));
    }

    // pattern
    auto bits = prbs7(300);
    Pattern pattern(bits);
    CHECK(pattern.bit(-1) == bits[126] && pattern.bit(300) == bits[300 - 127] && pattern.symbol(0) == 1);
    CHECK_THROWS(Pattern({0, 1, 2}));
    CHECK_THROWS(Pattern(std::vector<int>{}));
    CHECK_THROWS(Pattern({0, 1, 1}).bit(3));

    // extraction
    auto record = synthesize(bits);
    auto r = extract(record.time, record.vin, pattern, delay, ui);
    double worst[2] = {0, 0};
    for (int p : {0, 1})
        for (double tau = r.first_ps; tau <= r.last_ps(); tau += r.step_ps)
            worst[p] = std::fmax(worst[p], std::fabs(r.at(p, tau) - truth(p, tau)));
    CHECK(worst[0] < 2e-5);
    CHECK(worst[1] < 2e-5);
    CHECK_NEAR(r.offset_at(123), offset, 1e-5);
    CHECK(r.fit_rms < 1e-5 && r.explained > 0.999);
    CHECK_NEAR(r.peak_tau(0), 1200, 5);
    CHECK_NEAR(r.peak_tau(1), 1260, 5);

    // cursors at the even peak, and at a time off the grid
    for (double tau : {1200.0, 1262.5}) {
        auto c = cursors(r, 0, tau);
        CHECK_NEAR(c.main, even_pulse(tau), 5e-5);
        CHECK_NEAR(c.h1, odd_pulse(tau + ui), 5e-5);
        CHECK_NEAR(c.precursor, odd_pulse(tau - ui), 5e-5);
        double residual = 0;
        for (int m = 2; m < 30; ++m) residual += std::fabs(truth((0 + m) % 2, tau + m * ui));
        residual += std::fabs(odd_pulse(tau - ui)) + std::fabs(even_pulse(tau - 2 * ui));
        CHECK_NEAR(c.residual, residual, 3e-4);
    }
    auto odd = cursors(r, 1, 1260);
    CHECK_NEAR(odd.main, odd_pulse(1260), 5e-5);
    CHECK_NEAR(odd.h1, even_pulse(1760), 5e-5);
    CHECK(std::fabs(odd.h1 - odd_pulse(1760)) > 0.005);

    // di-bit responses of the paper
    CHECK_NEAR(r.symbol_b(1700), even_pulse(1700) + odd_pulse(1200), 5e-5);
    CHECK_NEAR(r.symbol_a(1700), even_pulse(1700) - odd_pulse(1200), 5e-5);

    // sample and eye against the record itself
    for (int p : {0, 1}) {
        double tau = p ? 1260 : 1200;
        double lowest_one[2] = {1e9, 1e9}, highest_zero[2] = {-1e9, -1e9}, error = 0;
        for (long n = 80; n < 80 + 127; ++n) {
            if (n % 2 != p) continue;
            double v = value_at(bits, delay + n * ui + tau);
            error = std::fmax(error, std::fabs(sample(r, pattern, n, tau) - v));
            if (bits[n]) lowest_one[bits[n - 1]] = std::fmin(lowest_one[bits[n - 1]], v);
            else highest_zero[bits[n - 1]] = std::fmax(highest_zero[bits[n - 1]], v);
        }
        auto eye = conditioned_eye(r, pattern, p, tau, 80, 127);
        CHECK(error < 1e-4);
        CHECK_NEAR(eye.after_one, lowest_one[1] - highest_zero[1], 2e-4);
        CHECK_NEAR(eye.after_zero, lowest_one[0] - highest_zero[0], 2e-4);
    }

    // worst of the two previous bits, both orders
    CHECK_NEAR((Eye{0.10, 0.20}.height()), 0.10, 1e-12);
    CHECK_NEAR((Eye{0.20, 0.10}.height()), 0.10, 1e-12);

    // inputs that must fail
    CHECK_THROWS(extract(record.time, record.vin, Pattern(prbs7(40)), delay, ui));
    std::vector<int> shifted(bits.begin() + 40, bits.end());
    shifted.resize(bits.size(), 0);
    CHECK_THROWS(extract(record.time, record.vin, Pattern(shifted), delay, ui));
    auto inverted = synthesize(bits, -1);
    CHECK_THROWS(extract(inverted.time, inverted.vin, pattern, delay, ui));
    CHECK_THROWS(extract(record.time, std::vector<double>(3, 0.0), pattern, delay, ui));
    Settings odd_step;
    odd_step.step_ps = 7;
    CHECK_THROWS(extract(record.time, record.vin, pattern, delay, ui, odd_step));

    return check::summary("dibit");
}
