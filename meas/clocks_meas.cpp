// ============================================================================
// clocks_meas.cpp  clock figures from the clocks bench waveforms
// ============================================================================
#include "clocks.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

int main(int argc, char** argv) {
    try {
        // The window starts at 6 ns, while the duty-cycle loops of some
        // samples are still settling (Deck bench cost, section 4).
        double start_ps = 6000;
        std::string path;
        if (argc >= 2) {
            path = argv[1];
        } else {
            const char* folder = std::getenv("SIGNOFF_DIR");
            if (!folder || !*folder) throw std::runtime_error("SIGNOFF_DIR not set");
            path = std::string(folder) + "/clocks.dat";
        }
        if (argc == 3) start_ps = std::stod(argv[2]) * 1000;
        if (argc > 3) throw std::invalid_argument("usage: clocks_meas [clocks.dat [start_ns]]");

        clocks::Result result = clocks::measure(wave::read(path), start_ps);
        std::printf("half_period_error_ps = %.2f\n", result.half_period_error_ps);
        std::printf("duty_error_ps = %.2f\n", result.duty_error_ps);
        std::printf("half_period_0_180_ps = %.2f\n", result.half_ps[0]);
        std::printf("half_period_90_270_ps = %.2f\n", result.half_ps[1]);
        for (size_t k = 0; k < clocks::names.size(); ++k)
            std::printf("duty_%s_ps = %.2f\n", clocks::names[k].c_str(), result.duty_ps[k]);
        std::printf("quarter_ps = %.2f\n", result.quarter_ps);
        std::printf("periods = %d\n", result.periods);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clocks_meas: %s\n", error.what());
        return 1;
    }
    return 0;
}
