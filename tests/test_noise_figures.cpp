// ============================================================================
// test_noise_figures.cpp  integrated noise on known densities
// ============================================================================
#include "../meas/noise_figures.hpp"
#include "check.hpp"

#include <cmath>
#include <vector>

int main() {
    // white 10 nV/sqrt(Hz) on a log grid, 1 MHz to 20 GHz
    std::vector<double> f, white, sloped;
    for (double x = 6; x <= 10.301; x += 0.05) {
        f.push_back(std::pow(10, x));
        white.push_back(10e-9);
        sloped.push_back(10e-9 * std::sqrt(1e9 / f.back()));
    }
    CHECK_NEAR(noise_figures::rms(f, white, 1e6, 1e10), 10e-9 * std::sqrt(1e10 - 1e6), 1e-9);
    CHECK_NEAR(noise_figures::rms(f, white, 2e9, 4e9), 10e-9 * std::sqrt(2e9), 1e-10);

    // 1/f density, 1e-7 V^2 a decade, against its log integral within 2%
    double decade = noise_figures::rms(f, sloped, 1e8, 1e9);
    CHECK_NEAR(decade * decade, 1e-16 * 1e9 * std::log(10.0), 0.02 * 1e-16 * 1e9 * std::log(10.0));

    // band outside the sweep, bad density
    CHECK_THROWS(noise_figures::rms(f, white, 1e5, 1e9));
    CHECK_THROWS(noise_figures::rms(f, white, 1e9, 1e11));
    CHECK_THROWS(noise_figures::rms(f, white, 2e9, 1e9));
    auto bad = white;
    bad[10] = NAN;
    CHECK_THROWS(noise_figures::rms(f, bad, 1e6, 1e9));
    std::vector<double> shorter(f.begin(), f.end() - 1);
    CHECK_THROWS(noise_figures::rms(shorter, white, 1e6, 1e9));
    return check::summary("noise_figures");
}
