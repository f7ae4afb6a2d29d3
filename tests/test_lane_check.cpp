// ============================================================================
// test_lane_check.cpp  lane figures on synthetic lane records
// ============================================================================
#include "../meas/lane.hpp"
#include "check.hpp"

#include <cstdlib>
#include <sys/stat.h>

namespace {

const double vdd = 1.8;
const std::string cases = "tests/cases/lane/";
const std::string scratch = "build/tests/lane/";

std::vector<int> prbs7(int count) {
    std::vector<int> bits;
    int state = 0x7f;
    for (int i = 0; i < count; ++i) {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

// ---------------------------------------------------------------- synthetic lane
// Times in ps. Bit n is sampled at delay + channel + (n + 0.5) UI, where vin is
// flat for 150 ps either side, and its edge clock rises 250 ps later, halfway
// along the ramp to the next bit. Words are read at clk250 falling.
struct Lane {
    int preamble = 80;
    int count = 247;
    double ui = 500, delay = 300, channel = 1000;
    double amplitude_even = 0.150, amplitude_odd = 0.120, h1 = 0.040;
    std::map<int, double> bump;   // added to vin at bit n
    std::map<int, double> scale;  // vin at bit n multiplied
    int latency = 20;             // received index minus sent index
    std::vector<int> data_flips, edge_flips;
    bool swap_paths = false;
    bool swap_clocks = false;
    bool invert_vin = false;
    bool invert_ck_ref = false;
    double ck_ref_rise = 48;
    double clk180_jitter = 4;
    double idd_inside = 0.010, idd_outside = 0.050;
    double end = 135000;
    std::array<double, 2> threshold_p{0.020, 0.030}, threshold_m{-0.020, -0.010};

    std::vector<int> bits = prbs7(count);

    double sample_time(int n) const { return delay + channel + (n + 0.5) * ui; }

    double level(int n) const {
        if (n < 0 || n >= count) return 0;
        double amplitude = n % 2 == 0 ? amplitude_even : amplitude_odd;
        int previous = n > 0 ? bits[n - 1] : 0;
        double v = (bits[n] ? amplitude : -amplitude) + (previous ? h1 : -h1);
        if (bump.count(n)) v += bump.at(n);
        if (scale.count(n)) v *= scale.at(n);
        return invert_vin ? -v : v;
    }

    double vin(double t) const {
        int n = static_cast<int>(std::lround((t - sample_time(0)) / ui));
        double d = t - sample_time(n);
        if (std::fabs(d) <= 150) return level(n);
        if (d > 150) return level(n) + (level(n + 1) - level(n)) * (d - 150) / 200;
        return level(n - 1) + (level(n) - level(n - 1)) * (d + 350) / 200;
    }

    double edge_vin(int n) const { return (level(n) + level(n + 1)) / 2; }

    int received(int m) const {
        int n = m - latency;
        if (n < 0 || n >= count) return 0;
        bool flip = std::find(data_flips.begin(), data_flips.end(), n) != data_flips.end();
        return bits[n] ^ flip;
    }

    int edge(int m) const {
        int n = m - latency;
        if (n < 0 || n >= count) return 0;
        double threshold = received(m) ? threshold_p[n % 2] : threshold_m[n % 2];
        bool flip = std::find(edge_flips.begin(), edge_flips.end(), n) != edge_flips.end();
        return (edge_vin(n) > threshold ? 1 : 0) ^ flip;
    }

    int data_sample_in_band() const {
        for (int n = preamble; n < preamble + lane::compared_bits; ++n) {
            double threshold = bits[n] ? threshold_p[n % 2] : threshold_m[n % 2];
            if (std::fabs(edge_vin(n) - threshold) < 0.008) return n;
        }
        return -1;
    }
};

// trapezoid between low and high with ramps of width ramp, rising through the
// middle at first + k period (+- jitter alternately) and falling high_time later
double clock(double t, double first, double period, double high_time, double ramp, double low, double high,
             double jitter = 0) {
    long k = std::lround((t - first) / period);
    double rise = first + k * period + (k % 2 ? jitter : -jitter);
    double fall = rise + high_time;
    double d = t - rise;
    if (d < -ramp / 2 || t >= fall + ramp / 2) return low;
    if (d < ramp / 2) return low + (high - low) * (d + ramp / 2) / ramp;
    if (t < fall - ramp / 2) return high;
    return high - (high - low) * (t - fall + ramp / 2) / ramp;
}

wave::Table record(const Lane& lane) {
    wave::Table table;
    table.names = {"time", "vin", "clk0", "clk90", "clk180", "clk270", "ck_ref", "clk250"};
    for (std::string stream : {"data_even", "data_odd", "edge_even", "edge_odd"})
        for (int k = 0; k < 4; ++k) table.names.push_back("q_" + stream + "_" + std::to_string(k));
    table.names.push_back("idd");
    table.columns.resize(table.names.size());

    double start = lane.sample_time(lane.preamble), stop = start + lane::compared_bits * lane.ui;
    for (double t = 0; t <= lane.end; t += 10) {
        std::vector<double> row;
        row.push_back(t * 1e-12);
        row.push_back(lane.vin(t));

        double clk0 = clock(t, 1550, 1000, 450, 20, 0, vdd);
        double clk180 = clock(t, 2050, 1000, 450, 20, 0, vdd, lane.clk180_jitter);
        row.push_back(lane.swap_clocks ? clk180 : clk0);
        row.push_back(clock(t, 1800, 1000, 450, 20, 0, vdd));
        row.push_back(lane.swap_clocks ? clk0 : clk180);
        row.push_back(clock(t, 2300, 1000, 450, 20, 0, vdd));
        double reference = clock(t, lane.ck_ref_rise, 1000, 500, 100, 0.8, 1.2);
        row.push_back(lane.invert_ck_ref ? 2.0 - reference : reference);
        row.push_back(clock(t, 700, 4000, 2000, 20, 0, vdd));

        // q holds word w from 100 ps after clk250 rises
        double since = t - 800;
        long word = static_cast<long>(std::floor(since / 4000));
        double into = since - word * 4000;
        for (int stream = 0; stream < 4; ++stream) {
            bool edges = stream >= 2;
            int parity = stream % 2;
            if (lane.swap_paths) parity = 1 - parity;
            for (int k = 0; k < 4; ++k) {
                auto value = [&](long w) -> double {
                    if (w < 0) return 0;
                    int m = static_cast<int>(8 * w + 2 * k + parity);
                    return (edges ? lane.edge(m) : lane.received(m)) ? vdd : 0;
                };
                double now = value(word), before = value(word - 1);
                row.push_back(into < 20 ? before + (now - before) * into / 20 : now);
            }
        }
        row.push_back(t >= start && t <= stop ? lane.idd_inside : lane.idd_outside);

        for (size_t i = 0; i < row.size(); ++i) table.columns[i].push_back(row[i]);
    }
    return table;
}

lane::Transmit transmit(const Lane& lane) {
    lane::Transmit tx;
    tx.ui_ps = lane.ui;
    tx.delay_ps = lane.delay;
    tx.bits = lane.count;
    tx.preamble = lane.preamble;
    return tx;
}

std::map<std::string, double> codes(const std::string& name = "codes.txt") {
    return wave::read_values(cases + name);
}

lane::Figures run(const Lane& lane, const std::string& codes_file = "codes.txt") {
    return lane::check(record(lane), lane.bits, transmit(lane), codes(codes_file), vdd);
}

void write_table(const std::string& path, const wave::Table& table) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) return;
    for (const auto& name : table.names) std::fprintf(file, " %s", name.c_str());
    std::fprintf(file, "\n");
    for (size_t r = 0; r < table.rows(); ++r) {
        std::fprintf(file, " %.9e", table.columns[0][r]);
        for (size_t c = 1; c < table.names.size(); ++c) std::fprintf(file, " %.6e", table.columns[c][r]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

int tool(const std::string& arguments, const std::string& out = "/dev/null") {
    std::string command = "build/bin/lane_check " + arguments + " > " + out + " 2> " + scratch + "stderr.txt";
    return std::system(command.c_str());
}

}  // namespace

int main() {
    mkdir(scratch.c_str(), 0755);
    const int first = 80;

    // ---------------------------------------------------------------- clean record
    Lane clean;
    auto f = run(clean);
    CHECK(f.errors == 0);
    CHECK(f.bits_checked == 127);
    CHECK(f.stream.shift == 20);
    CHECK(f.stream.mismatches == 0);
    CHECK_NEAR(f.eye_even_mv, 300.0, 1e-6);
    CHECK_NEAR(f.eye_odd_mv, 240.0, 1e-6);
    CHECK_NEAR(f.eye_mv, 240.0, 1e-6);
    CHECK(f.edge_errors == 0);
    CHECK(f.edge_bits_checked >= 64 && f.edge_bits_checked < 127);
    CHECK_NEAR(f.start_ps, clean.sample_time(first), 1e-6);

    // ---------------------------------------------------------------- data errors
    // one flipped bit inside the compared window, none outside it
    auto runs = [](const Lane& lane, int n) {
        return lane.bits[n - 1] == lane.bits[n] && lane.bits[n] == lane.bits[n + 1];
    };
    int flat = first + 30;
    while (!runs(clean, flat)) ++flat;
    Lane one = clean;
    one.data_flips = {flat, first + lane::compared_bits, first + lane::compared_bits + 5};
    CHECK(run(one).errors == 1);

    Lane two = clean;
    two.data_flips = {first, first + lane::compared_bits - 1};
    CHECK(run(two).errors == 2);

    // six preamble errors are tolerated by the alignment and seven are not
    Lane six = clean;
    for (int j = 0; j < 6; ++j) six.data_flips.push_back(first - 64 + 9 * j);
    f = run(six);
    CHECK(f.errors == 0);
    CHECK(f.stream.mismatches == 6);
    Lane seven = six;
    seven.data_flips.push_back(first - 1);
    CHECK_THROWS(run(seven));

    // even and odd slots exchanged in the words
    Lane swapped = clean;
    swapped.swap_paths = true;
    CHECK_THROWS(run(swapped));

    // a latency that puts odd bits in even slots
    Lane odd_latency = clean;
    odd_latency.latency = 21;
    CHECK_THROWS(run(odd_latency));

    // ---------------------------------------------------------------- eye
    // odd path worse, and within the even path the eye after a 1 worse
    int even_one = first;
    while (!(even_one % 2 == 0 && clean.bits[even_one] && clean.bits[even_one - 1])) ++even_one;
    Lane odd_worse = clean;
    odd_worse.bump[even_one] = -0.020;
    odd_worse.scale[first - 2] = 0.05;
    odd_worse.scale[first + lane::compared_bits] = 0.05;
    odd_worse.scale[first + lane::compared_bits + 1] = 0.05;
    f = run(odd_worse);
    CHECK_NEAR(f.eye_even_mv, 280.0, 1e-6);
    CHECK_NEAR(f.eye_odd_mv, 240.0, 1e-6);
    CHECK_NEAR(f.eye_mv, 240.0, 1e-6);

    // even path worse, and within the odd path the eye after a 0 worse
    int odd_zero = first;
    while (!(odd_zero % 2 == 1 && !clean.bits[odd_zero] && !clean.bits[odd_zero - 1])) ++odd_zero;
    Lane even_worse = clean;
    even_worse.amplitude_even = 0.120;
    even_worse.amplitude_odd = 0.150;
    even_worse.bump[odd_zero] = 0.025;
    f = run(even_worse);
    CHECK_NEAR(f.eye_even_mv, 240.0, 1e-6);
    CHECK_NEAR(f.eye_odd_mv, 275.0, 1e-6);
    CHECK_NEAR(f.eye_mv, 240.0, 1e-6);

    // a closed eye is reported negative, not clipped
    Lane closed = clean;
    closed.bump[even_one] = -0.350;
    f = run(closed);
    CHECK_NEAR(f.eye_even_mv, -50.0, 1e-6);
    CHECK(f.errors == 0);

    // vin of the wrong sign, and the clocks of the two paths exchanged
    Lane inverted = clean;
    inverted.invert_vin = true;
    CHECK_THROWS(run(inverted));
    Lane crossed = clean;
    crossed.swap_clocks = true;
    CHECK_THROWS(run(crossed));

    // ---------------------------------------------------------------- energy
    // 10 mA at 1.8 V over one 500 ps UI is 9 pJ, and the 50 mA outside the span must not count
    CHECK_NEAR(run(clean).energy_pj_per_bit, 9.0, 1e-9);
    Lane steady = clean;
    steady.idd_outside = steady.idd_inside;
    CHECK_NEAR(run(steady).energy_pj_per_bit, 9.0, 1e-9);
    Lane reversed = clean;
    reversed.idd_inside = reversed.idd_outside = -0.010;
    CHECK_THROWS(run(reversed));

    // ---------------------------------------------------------------- clock table error
    // clk0 +3, clk90 -7, clk180 +5 across the wrap, clk270 +1 ps
    f = run(clean);
    CHECK_NEAR(f.clock_error_ps[0], 3.0, 0.1);
    CHECK_NEAR(f.clock_error_ps[1], -7.0, 0.1);
    CHECK_NEAR(f.clock_error_ps[2], 5.0, 0.1);
    CHECK_NEAR(f.clock_error_ps[3], 1.0, 0.1);
    CHECK_NEAR(f.clock_table_error_ps, 7.0, 0.1);

    // clk0 +9 and clk90 -2 ps, the worst now in the other position
    f = run(clean, "codes_clk0_worst.txt");
    CHECK_NEAR(f.clock_table_error_ps, 9.0, 0.1);

    // falling edge of the reference in place of the rising one
    Lane falling = clean;
    falling.invert_ck_ref = true;
    f = run(falling);
    CHECK(std::fabs(f.clock_table_error_ps - 7.0) > 100);

    // ---------------------------------------------------------------- edge errors
    int in_band = clean.data_sample_in_band();
    CHECK(in_band >= 0);
    Lane edge_one = clean;
    edge_one.edge_flips = {flat, in_band, first - 3, first + lane::compared_bits + 2};
    CHECK(run(edge_one).edge_errors == 1);
    Lane edge_three = clean;
    for (int n = flat; edge_three.edge_flips.size() < 3; ++n)
        if (runs(clean, n)) edge_three.edge_flips.push_back(n);
    CHECK(run(edge_three).edge_errors == 3);

    // threshold chosen by the received data bit before the transition
    Lane thresholds = clean;
    thresholds.threshold_p = {-0.020, -0.010};
    thresholds.threshold_m = {0.020, 0.030};
    CHECK(run(thresholds).edge_errors > 0);

    // ---------------------------------------------------------------- missing and garbled
    Lane short_record = clean;
    short_record.end = 110000;
    CHECK_THROWS(run(short_record));

    auto table = record(clean);
    auto without_idd = table;
    without_idd.names.back() = "iddx";
    CHECK_THROWS(lane::check(without_idd, clean.bits, transmit(clean), codes(), vdd));
    CHECK_THROWS(lane::check(table, clean.bits, transmit(clean), codes("codes_no_clk270.txt"), vdd));
    auto fewer = clean.bits;
    fewer.pop_back();
    CHECK_THROWS(lane::check(table, fewer, transmit(clean), codes(), vdd));
    auto short_preamble = transmit(clean);
    short_preamble.preamble = 40;
    CHECK_THROWS(lane::check(table, clean.bits, short_preamble, codes(), vdd));
    CHECK_THROWS(lane::check(table, clean.bits, transmit(clean), codes(), 0.0));
    CHECK_THROWS(lane::read_bits(cases + "bits_garbled.txt"));
    CHECK_THROWS(lane::read_bits(cases + "no_such_file.txt"));
    CHECK_THROWS(lane::read_transmit(cases + "tx_no_preamble.txt"));

    // ---------------------------------------------------------------- command line
    write_table(scratch + "lane.dat", table);
    {
        std::FILE* file = std::fopen((scratch + "bits.txt").c_str(), "w");
        for (int b : clean.bits) std::fputc('0' + b, file);
        std::fputc('\n', file);
        std::fclose(file);
        file = std::fopen((scratch + "garbled.dat").c_str(), "w");
        std::fprintf(file, "time vin clk0\n0 0.1 0\n1e-12 0.1 0.2x\n2e-12 0.1 0.4\n");
        std::fclose(file);
    }
    std::string tables = " --dac " + cases + "dac_table.txt --clocks " + cases + "clock_table.txt --aperture-ps 0";
    std::string good = "--lane " + scratch + "lane.dat --bits " + scratch + "bits.txt --tx " + cases +
                       "tx.txt --codes " + cases + "codes.txt --vdd 1.8" + tables;
    CHECK(tool(good, scratch + "figures.txt") == 0);
    auto figures = wave::read_values(scratch + "figures.txt");
    CHECK(figures.count("errors") && figures["errors"] == 0);
    CHECK(figures.count("bits_checked") && figures["bits_checked"] == 127);
    CHECK(figures.count("eye_height_mv") && std::fabs(figures["eye_height_mv"] - 240.0) < 0.01);
    CHECK(figures.count("eye_height_even_mv") && std::fabs(figures["eye_height_even_mv"] - 300.0) < 0.01);
    CHECK(figures.count("eye_height_odd_mv") && std::fabs(figures["eye_height_odd_mv"] - 240.0) < 0.01);
    CHECK(figures.count("energy_pj_per_bit") && std::fabs(figures["energy_pj_per_bit"] - 9.0) < 0.001);
    CHECK(figures.count("clock_table_error_ps") && std::fabs(figures["clock_table_error_ps"] - 7.0) < 0.1);
    CHECK(figures.count("edge_errors") && figures["edge_errors"] == 0);

    std::string rest = " --bits " + scratch + "bits.txt --tx " + cases + "tx.txt --codes " + cases + "codes.txt" + tables;
    CHECK(tool("--lane " + scratch + "garbled.dat" + rest + " --vdd 1.8") != 0);
    CHECK(tool("--lane " + scratch + "missing.dat" + rest + " --vdd 1.8") != 0);
    CHECK(tool("--lane " + scratch + "lane.dat" + rest) != 0);
    CHECK(tool("--lane " + scratch + "lane.dat" + rest + " --vdd 1.8V") != 0);
    CHECK(tool(good + " --extra 1") != 0);
    CHECK(tool("--lane " + scratch + "lane.dat --bits " + cases + "bits_garbled.txt --tx " + cases +
               "tx.txt --codes " + cases + "codes.txt --vdd 1.8" + tables) != 0);
    CHECK(tool("--lane " + scratch + "lane.dat --bits " + scratch + "bits.txt --tx " + cases +
               "tx_no_preamble.txt --codes " + cases + "codes.txt --vdd 1.8" + tables) != 0);
    CHECK(tool(good.substr(0, good.size() - 1) + "600") != 0);
    CHECK(tool("--lane " + scratch + "lane.dat --bits " + scratch + "bits.txt --tx " + cases + "tx.txt --codes " +
               cases + "codes.txt --vdd 1.8 --dac " + cases + "clock_table.txt --clocks " + cases +
               "clock_table.txt --aperture-ps 0") != 0);

    // ---------------------------------------------------------------- codes to levels
    auto dac = lane::read_code_table(cases + "dac_table.txt", {"threshold_p_mv", "threshold_m_mv"});
    auto clocks = lane::read_code_table(cases + "clock_table.txt", {"clk0_ps", "clk90_ps", "clk180_ps", "clk270_ps"});
    auto bare = codes();
    for (auto key : {"threshold_p_edge_even_mv", "threshold_m_edge_odd_mv", "expected_clk180_ps"}) bare.erase(key);
    auto resolved = lane::resolve(bare, dac, clocks, "codes");
    CHECK_NEAR(resolved["threshold_p_edge_even_mv"], 20, 1e-6);
    CHECK_NEAR(resolved["threshold_m_edge_even_mv"], -20, 1e-6);
    CHECK_NEAR(resolved["threshold_p_edge_odd_mv"], 30, 1e-6);
    CHECK_NEAR(resolved["threshold_m_edge_odd_mv"], -10, 1e-6);
    CHECK_NEAR(resolved["expected_clk180_ps"], 997, 1e-6);
    CHECK_NEAR(resolved["expected_clk90_ps"], 759, 1e-6);
    auto high_code = bare;
    high_code["edge_code"] = 64;
    CHECK_THROWS(lane::resolve(high_code, dac, clocks, "codes"));
    high_code = bare;
    high_code.erase("code_m_edge_odd");
    CHECK_THROWS(lane::resolve(high_code, dac, clocks, "codes"));
    CHECK_THROWS(lane::read_code_table(cases + "codes.txt", {"clk0_ps"}));
    CHECK_THROWS(lane::read_code_table(cases + "dac_table.txt", {"clk0_ps"}));

    // sampling instant moved by the aperture: vin is flat 150 ps either side of
    // a data sample and ramps over the next 200 ps, and each edge clock rises
    // 250 ps after its data clock, at the middle of the ramp
    auto at_pins = lane::check(table, clean.bits, transmit(clean), codes(), vdd, "codes", 0);
    auto late = lane::check(table, clean.bits, transmit(clean), codes(), vdd, "codes", 100);
    CHECK(at_pins.edge_errors == 0 && late.edge_errors > 10);
    CHECK_NEAR(late.eye_mv, at_pins.eye_mv, 1e-6);
    auto later = lane::check(table, clean.bits, transmit(clean), codes(), vdd, "codes", 190);
    CHECK(later.eye_mv < at_pins.eye_mv - 10);
    CHECK_THROWS(lane::check(table, clean.bits, transmit(clean), codes(), vdd, "codes", 250));
    CHECK_THROWS(lane::check(table, clean.bits, transmit(clean), codes(), vdd, "codes", -5));

    return check::summary("lane_check");
}
