// ============================================================================
// aperture.cpp  aperture delay of the data slicers from their ramp run
// ============================================================================
#include "aperture.hpp"
#include "lane.hpp"

#include <cstdio>
#include <exception>

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(argc, argv, {"--wave", "--vdd", "--from-ps"});
        double vdd = lane::number(options["--vdd"], "--vdd");
        double from = lane::number(options["--from-ps"], "--from-ps");
        auto r = aperture::measure(wave::read(options["--wave"]), vdd, from);
        std::printf("aperture_ps = %.2f\n", r.ps);
        std::printf("aperture_even_rise_ps = %.2f\n", r.even.ps);
        std::printf("aperture_odd_fall_ps = %.2f\n", r.odd.ps);
        std::fprintf(stderr, "aperture: even %d samples, overlap %.1f ps; odd %d samples, overlap %.1f ps\n",
                     r.even.samples, r.even.overlap_ps, r.odd.samples, r.odd.overlap_ps);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "aperture: %s\n", error.what());
        return 1;
    }
    return 0;
}
