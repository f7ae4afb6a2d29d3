// ============================================================================
// lane_check.cpp  errors, eye, energy and clock figures of a lane run
// ============================================================================
#include "lane.hpp"

#include <cstdio>
#include <exception>

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(
            argc, argv, {"--lane", "--bits", "--tx", "--codes", "--dac", "--clocks", "--aperture-ps", "--vdd"});
        double vdd = lane::number(options["--vdd"], "--vdd");
        double aperture = lane::number(options["--aperture-ps"], "--aperture-ps");
        auto bits = lane::read_bits(options["--bits"]);
        auto tx = lane::read_transmit(options["--tx"]);
        auto dac = lane::read_code_table(options["--dac"], {"threshold_p_mv", "threshold_m_mv"});
        auto clocks = lane::read_code_table(options["--clocks"], {"clk0_ps", "clk90_ps", "clk180_ps", "clk270_ps"});
        auto codes = lane::resolve(wave::read_values(options["--codes"]), dac, clocks, options["--codes"]);
        auto record = wave::read(options["--lane"]);

        auto f = lane::check(record, bits, tx, codes, vdd, options["--codes"], aperture);

        std::printf("errors = %d\n", f.errors);
        std::printf("bits_checked = %d\n", f.bits_checked);
        std::printf("eye_height_mv = %.3f\n", f.eye_mv);
        std::printf("eye_height_even_mv = %.3f\n", f.eye_even_mv);
        std::printf("eye_height_odd_mv = %.3f\n", f.eye_odd_mv);
        std::printf("energy_pj_per_bit = %.4f\n", f.energy_pj_per_bit);
        std::printf("clock_table_error_ps = %.3f\n", f.clock_table_error_ps);
        std::printf("edge_errors = %d\n", f.edge_errors);
        std::printf("edge_bits_checked = %d\n", f.edge_bits_checked);

        // alignment details for the log
        std::fprintf(stderr, "lane_check: received bit m is sent bit m - %d (%d and next %d of %d wrong)\n",
                     f.stream.shift, f.stream.mismatches, f.stream.runner_up, lane::align_bits);
        std::fprintf(stderr, "lane_check: data sample k is sent bit k - %d (%d and next %d of %d wrong)\n",
                     f.samples.shift, f.samples.mismatches, f.samples.runner_up, lane::align_bits);
        std::fprintf(stderr, "lane_check: compared span starts at %.1f ps\n", f.start_ps);
        for (int p = 0; p < 4; ++p)
            std::fprintf(stderr, "lane_check: %s is %+.2f ps from its table\n", lane::phases[p].c_str(),
                         f.clock_error_ps[p]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_check: %s\n", error.what());
        return 1;
    }
    return 0;
}
