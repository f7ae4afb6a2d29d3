// ============================================================================
// test_noise_figures.cpp  integrated noise on known densities
// ============================================================================
#include "../meas/noise_figures.hpp"
#include "check.hpp"
#include "generated.hpp"

#include <cmath>
#include <fstream>
#include <string>
#include <vector>

namespace {

// A white density in V/sqrt(Hz) on a log grid from 100 kHz to 20 GHz, as wrdata writes it.
void write_density(const std::string& path, const std::string& name, double density) {
    std::ofstream out(path);
    out << "frequency " << name << "\n";
    for (double x = 5; x <= 10.301; x += 0.05) out << std::pow(10, x) << " " << density << "\n";
}

}  // namespace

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
    // slicer band from the aperture: 36 ps integrates over 72 ps, so 6.944 GHz
    CHECK_NEAR(noise_figures::slicer_band_hz(36), 6.9444e9, 1e5);
    CHECK_NEAR(noise_figures::slicer_band_hz(50), 5e9, 1);
    CHECK_THROWS(noise_figures::slicer_band_hz(0.5));
    CHECK_THROWS(noise_figures::slicer_band_hz(NAN));

    // The program on white densities at a 50 ps aperture: the CTLE's 20 nV
    // over 1 MHz to 20 GHz, the slicer's 10 nV over 1 MHz to 5 GHz.
    const std::string bin = "build/bin/noise_figures";
    const std::string folder = generated::scratch("noise_figures");
    write_density(folder + "/ctle.dat", "ctle_out", 20e-9);
    write_density(folder + "/slicer.dat", "slicer_in", 10e-9);
    auto result = generated::run(bin + " --ctle " + folder + "/ctle.dat --slicer " + folder + "/slicer.dat --aperture-ps 50");
    CHECK(result.status == 0);
    double ctle_mv = 1e3 * 20e-9 * std::sqrt(std::pow(10, 10.3) - 1e6);
    double slicer_mv = 1e3 * 10e-9 * std::sqrt(5e9 - 1e6);
    CHECK_NEAR(generated::figure(result.output, "noise_slicer_band_ghz"), 5.0, 1e-3);
    CHECK_NEAR(generated::figure(result.output, "noise_slicer_mv_rms"), slicer_mv, 1e-3);
    CHECK_NEAR(generated::figure(result.output, "noise_ctle_mv_rms"), ctle_mv, 0.01);
    CHECK_NEAR(generated::figure(result.output, "noise_total_mv_rms"), std::hypot(ctle_mv, slicer_mv), 0.01);

    // missing input file, aperture out of range
    auto missing = generated::run(bin + " --ctle " + folder + "/ctle.dat --slicer " + folder +
                                  "/no_such_slicer.dat --aperture-ps 50");
    CHECK(missing.status != 0);
    CHECK(missing.output.find("noise_slicer_mv_rms") == std::string::npos);
    auto outside = generated::run(bin + " --ctle " + folder + "/ctle.dat --slicer " + folder +
                                  "/slicer.dat --aperture-ps 0.5");
    CHECK(outside.status != 0);
    return check::summary("noise_figures");
}
