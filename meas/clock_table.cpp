// ============================================================================
// clock_table.cpp  code-to-time table of the four clock phases
// ============================================================================
#include "lane.hpp"

#include <cstdio>
#include <exception>

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(argc, argv, {"--wave", "--schedule", "--hold", "--out", "--vdd"});
        double vdd = lane::number(options["--vdd"], "--vdd");
        auto record = wave::read(options["--wave"]);
        auto windows = lane::read_schedule(options["--schedule"]);
        auto hold = lane::read_hold(options["--hold"]);

        auto table = lane::measure_clock_table(record, windows, vdd, &hold);
        for (int p = 0; p < 4; ++p)
            std::printf("clock_lag_%s_ps = %.3f\n", lane::phases[p].c_str(), table.lag_ps[p]);
        lane::write_clock_table(options["--out"], table);
        for (const auto& note : table.notes) std::fprintf(stderr, "clock_table: note: %s\n", note.c_str());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_table: %s\n", error.what());
        return 1;
    }
    return 0;
}
