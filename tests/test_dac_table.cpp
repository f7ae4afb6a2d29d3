// ============================================================================
// test_dac_table.cpp  DAC table from a synthetic ramp run
// ============================================================================
#include "../meas/dac_table.hpp"
#include "check.hpp"

#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>

namespace {

using Rule = std::function<double(int)>;  // threshold in V at a code

struct Run {
    std::vector<int> codes = {0, 63, 32};
    Rule plus = [](int code) { return -0.100 + 0.200 * code / 63; };
    Rule minus = [](int code) { return -0.095 + 0.200 * code / 63; };
    bool inverted = false;  // decisions of the wrong sign
    double dither = 0;      // V above a threshold where odd clocks still decide 0
    int settle = 8;         // clocks at the bottom of each window
    int ramp = 40;          // clocks on the ramp
    double window = 0.020;  // V, centred on the +h1 threshold
};

// A 1 GHz clock with 30 ps edges, rising through mid-rail at k ns + 0.5 ns.
// Each latch output moves 300 ps after the edge whose decision it shows.
std::string write_record(const std::string& name, const Run& run) {
    const double period = 1e-9, vdd = 1.8, step = 10e-12;
    int clocks_per_code = run.settle + run.ramp;
    int clocks = clocks_per_code * static_cast<int>(run.codes.size());

    auto segment = [&](double t) {
        int k = static_cast<int>(std::floor((t - 0.2 * period) / period));
        return std::max(0, std::min(clocks - 1, k));
    };
    auto input = [&](double t) {
        int clock = segment(t);
        int code = run.codes[clock / clocks_per_code];
        double bottom = run.plus(code) - run.window / 2;
        double x = (t - 0.2 * period) / period - (clock / clocks_per_code) * clocks_per_code - run.settle;
        return bottom + run.window * std::max(0.0, x) / run.ramp;
    };
    auto level = [&](double t, const Rule& rule) {
        double last = t - 0.3 * period;
        if (last < 0.5 * period) return vdd;
        int clock = static_cast<int>(std::floor((last - 0.5 * period) / period));
        double edge = 0.5 * period + clock * period;
        int code = run.codes[std::min(clocks - 1, segment(edge)) / clocks_per_code];
        double over = input(edge - 20e-12) - rule(code);
        bool one = over > 0 && !(over < run.dither && clock % 2 == 1);
        if (run.inverted) one = !one;
        return one ? 0.0 : vdd;
    };
    auto clock_wave = [&](double t) {
        double phase = std::fmod(t, period) / period;
        if (phase < 0.485) return 0.0;
        if (phase < 0.515) return vdd * (phase - 0.485) / 0.03;
        if (phase < 0.985) return vdd;
        return vdd * (1 - (phase - 0.985) / 0.03);
    };

    std::ostringstream text;
    text << " time vin clk hi_b lo_b code supply\n";
    for (double t = 0; t < clocks * period; t += step) {
        int code = run.codes[segment(t) / clocks_per_code];
        text << t << ' ' << input(t) << ' ' << clock_wave(t) << ' ' << level(t, run.plus) << ' '
             << level(t, run.minus) << ' ' << code << ' ' << vdd << '\n';
    }
    std::string path = "build/tests/" + name;
    std::ofstream(path) << text.str();
    return path;
}

std::vector<dac_table::Threshold> table_of(const std::string& path) {
    return dac_table::fill(dac_table::measure(dac_table::sample(wave::read(path))));
}

}  // namespace

int main() {
    // known answer: 0.5 mV a clock, so each threshold within 0.3 mV
    Run run;
    auto measured = dac_table::measure(dac_table::sample(wave::read(write_record("dac_good.dat", run))));
    CHECK(measured.size() == 3);
    CHECK(measured.front().code == 0 && measured.back().code == 63);
    CHECK_NEAR(measured[0].plus_mv, -100.0, 0.3);
    CHECK_NEAR(measured[0].minus_mv, -95.0, 0.3);
    CHECK_NEAR(measured[2].plus_mv, 100.0, 0.3);
    CHECK_NEAR(measured[2].minus_mv, 105.0, 0.3);

    // straight lines between measured codes, 64 rows
    auto table = dac_table::fill(measured);
    CHECK(table.size() == 64);
    CHECK_NEAR(table[16].plus_mv, -100.0 + 200.0 * 16 / 63, 0.5);
    CHECK_NEAR(table[48].minus_mv, -95.0 + 200.0 * 48 / 63, 0.5);

    // the two slicers are told apart in both orders
    Run swapped;
    swapped.minus = [](int code) { return -0.105 + 0.200 * code / 63; };
    auto other = table_of(write_record("dac_swapped.dat", swapped));
    CHECK_NEAR(other[0].minus_mv, -105.0, 0.3);
    CHECK_NEAR(other[0].plus_mv, -100.0, 0.3);
    CHECK(other[63].minus_mv < other[63].plus_mv);
    CHECK(table[63].minus_mv > table[63].plus_mv);

    // a DAC of the wrong sign, or decisions of the wrong sign, fail
    Run falling;
    falling.plus = [](int code) { return 0.100 - 0.200 * code / 63; };
    falling.minus = [](int code) { return 0.105 - 0.200 * code / 63; };
    CHECK_THROWS(table_of(write_record("dac_falling.dat", falling)));
    Run inverted;
    inverted.inverted = true;
    CHECK_THROWS(table_of(write_record("dac_inverted.dat", inverted)));

    // decisions that alternate over 1.5 mV give the middle of the band; over 5 mV fail
    Run dither;
    dither.dither = 0.0015;
    auto dithered = table_of(write_record("dac_dither.dat", dither));
    CHECK_NEAR(dithered[0].plus_mv, -100.0 + 0.75, 0.5);
    CHECK_NEAR(dithered[63].minus_mv, 105.0 + 0.75, 0.5);
    Run wide;
    wide.dither = 0.005;
    CHECK_THROWS(table_of(write_record("dac_wide.dat", wide)));

    // a threshold outside its window fails
    Run outside;
    outside.minus = [](int code) { return -0.060 + 0.200 * code / 63; };
    CHECK_THROWS(table_of(write_record("dac_outside.dat", outside)));

    // code 63 is needed
    Run short_run;
    short_run.codes = {0, 32};
    CHECK_THROWS(table_of(write_record("dac_short.dat", short_run)));

    // missing or garbled input
    CHECK_THROWS(table_of("build/tests/no_such_dac_table.dat"));
    std::ofstream("build/tests/dac_columns.dat") << "time vin clk hi_b lo_b supply\n0 0 0 0 0 1.8\n1e-9 0 0 0 0 1.8\n";
    CHECK_THROWS(table_of("build/tests/dac_columns.dat"));
    std::ofstream("build/tests/dac_garbled.dat") << "time vin clk hi_b lo_b code supply\n0 0 0 0 0 0 1.8\n1e-9 x 0 0 0 0 1.8\n";
    CHECK_THROWS(table_of("build/tests/dac_garbled.dat"));
    CHECK_THROWS(dac_table::write("build/tests/no_such_folder/dac_table.txt", table));

    // written file reads back with the header the lane expects
    dac_table::write("build/tests/dac_table.txt", table);
    std::ifstream back("build/tests/dac_table.txt");
    std::string header;
    std::getline(back, header);
    CHECK(header == "code threshold_p_mv threshold_m_mv");
    int rows = 0;
    for (std::string line; std::getline(back, line);) ++rows;
    CHECK(rows == 64);

    return check::summary("dac_table");
}
