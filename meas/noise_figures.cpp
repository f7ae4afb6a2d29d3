// ============================================================================
// noise_figures.cpp  CTLE and slicer noise at the slicer input
// ============================================================================
#include "lane.hpp"
#include "noise_figures.hpp"

#include <cstdio>
#include <exception>

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(argc, argv, {"--ctle", "--slicer", "--aperture-ps"});
        double aperture = lane::number(options["--aperture-ps"], "--aperture-ps");
        double band = noise_figures::slicer_band_hz(aperture);

        // The CTLE's output noise is taken over the whole sweep.
        const double from = 1e6;
        auto ctle = wave::read(options["--ctle"], "frequency");
        auto slicer = wave::read(options["--slicer"], "frequency");
        double ctle_mv = 1e3 * noise_figures::rms(ctle["frequency"], ctle["ctle_out"], from, ctle["frequency"].back());
        double slicer_mv = 1e3 * noise_figures::rms(slicer["frequency"], slicer["slicer_in"], from, band);

        std::printf("noise_ctle_mv_rms = %.4f\n", ctle_mv);
        std::printf("noise_slicer_mv_rms = %.4f\n", slicer_mv);
        std::printf("noise_total_mv_rms = %.4f\n", std::hypot(ctle_mv, slicer_mv));
        std::printf("noise_slicer_band_ghz = %.3f\n", band * 1e-9);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "noise_figures: %s\n", error.what());
        return 1;
    }
    return 0;
}
