// ============================================================================
// codes.hpp  lane codes from di-bit responses and block tables
// ============================================================================
#pragma once

#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../meas/wave.hpp"
#include "dibit.hpp"
#include "pi_code.hpp"

namespace codes {

constexpr int table_rows = 64;
constexpr double clock_period_ps = 1000;
constexpr long compared_bits = dibit::prbs_period;

// ---------------------------------------------------------------------------
// Input files
// ---------------------------------------------------------------------------

// Whitespace columns under a header line; '#' lines are notes.
struct Columns {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> values;

    const std::vector<double>& operator[](const std::string& name) const {
        for (size_t i = 0; i < names.size(); ++i)
            if (names[i] == name) return values[i];
        throw std::runtime_error(path + ": column '" + name + "' missing");
    }
};

inline Columns read_columns(const std::string& path, const std::vector<std::string>& required, size_t rows) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    Columns table;
    table.path = path;
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '#') continue;
        std::istringstream fields(line);
        if (table.names.empty()) {
            for (std::string name; fields >> name;) table.names.push_back(name);
            table.values.resize(table.names.size());
            continue;
        }
        std::vector<double> row;
        for (std::string field; fields >> field;) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": bad number '" + field + "'");
            row.push_back(value);
        }
        if (row.size() != table.names.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " + std::to_string(row.size()) +
                                     " fields, header has " + std::to_string(table.names.size()));
        for (size_t i = 0; i < row.size(); ++i) table.values[i].push_back(row[i]);
    }
    if (table.names.empty()) throw std::runtime_error(path + ": no header");
    for (const auto& name : required) (void)table[name];
    if (table.values[0].size() != rows)
        throw std::runtime_error(path + ": " + std::to_string(table.values[0].size()) + " rows, expected " +
                                 std::to_string(rows));
    return table;
}

// Rows in any order, each code 0..63 exactly once.
inline std::array<int, table_rows> code_rows(const Columns& table) {
    std::array<int, table_rows> row;
    row.fill(-1);
    const auto& code = table["code"];
    for (size_t i = 0; i < code.size(); ++i) {
        double c = code[i];
        if (c != std::floor(c) || c < 0 || c >= table_rows || row[static_cast<int>(c)] >= 0)
            throw std::runtime_error(table.path + ": code " + std::to_string(c) + " out of range or repeated");
        row[static_cast<int>(c)] = static_cast<int>(i);
    }
    return row;
}

using Column = std::array<double, table_rows>;

inline Column by_code(const Columns& table, const std::string& name) {
    auto row = code_rows(table);
    Column result;
    for (int c = 0; c < table_rows; ++c) result[c] = table[name][row[c]];
    return result;
}

struct ClockTable {
    Column clk0, clk90, clk180, clk270;  // ps after the ck_ip rising crossing
};

inline ClockTable read_clock_table(const std::string& path) {
    auto table = read_columns(path, {"code", "clk0_ps", "clk180_ps", "clk90_ps", "clk270_ps"}, table_rows);
    return {by_code(table, "clk0_ps"), by_code(table, "clk90_ps"), by_code(table, "clk180_ps"),
            by_code(table, "clk270_ps")};
}

struct DacTable {
    Column plus, minus;  // mV at which the +h1 and the -h1 slicer switch
};

inline DacTable read_dac_table(const std::string& path) {
    auto table = read_columns(path, {"code", "threshold_p_mv", "threshold_m_mv"}, table_rows);
    return {by_code(table, "threshold_p_mv"), by_code(table, "threshold_m_mv")};
}

struct Transmit {
    double ui_ps = 0;
    double delay_ps = 0;
    long bits = 0;
    long preamble = 0;
};

inline long whole(double value, const std::string& what) {
    if (value != std::floor(value) || value < 0) throw std::runtime_error(what + " is not a whole count");
    return static_cast<long>(value);
}

inline Transmit read_tx(const std::string& path) {
    auto values = wave::read_values(path);
    for (const char* key : {"ui_ps", "delay_ps", "bits", "preamble", "edge_ps", "swing_mvppd", "vcm_v"})
        if (!values.count(key)) throw std::runtime_error(path + ": value '" + std::string(key) + "' missing");
    Transmit tx;
    tx.ui_ps = values["ui_ps"];
    tx.delay_ps = values["delay_ps"];
    tx.bits = whole(values["bits"], path + ": bits");
    tx.preamble = whole(values["preamble"], path + ": preamble");
    // The clock table holds one 1 GHz period, two UI.
    if (std::fabs(2 * tx.ui_ps - clock_period_ps) > 0.5)
        throw std::runtime_error(path + ": ui_ps is not half of the 1000 ps clock period");
    return tx;
}

inline std::vector<int> read_bits(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::stringstream text;
    text << in.rdbuf();
    std::string all = text.str();
    auto first = all.find_first_not_of(" \t\r\n");
    auto last = all.find_last_not_of(" \t\r\n");
    if (first == std::string::npos) throw std::runtime_error(path + ": no bits");
    std::vector<int> bits;
    for (size_t i = first; i <= last; ++i) {
        if (all[i] != '0' && all[i] != '1')
            throw std::runtime_error(path + ": character " + std::to_string(i + 1) + " is not 0 or 1");
        bits.push_back(all[i] - '0');
    }
    return bits;
}

// ---------------------------------------------------------------------------
// Sampling instants
// ---------------------------------------------------------------------------

// A clock crossing at clock_ps + crossing_ps (modulo one period) samples the
// bit of the given parity whose response peak lies within one UI of it.
// Transmitter and clock share one time base, in which bit n leaves at
// delay + n UI and ck_ip rises at clock_ps modulo 1000 ps.
struct Timing {
    double ui_ps = 500;
    double delay_ps = 0;
    double clock_ps = 0;
};

inline double sampled_tau(const dibit::Responses& r, int bit_parity, double crossing_ps, const Timing& timing) {
    double period = 2 * timing.ui_ps;
    double tau = timing.clock_ps + crossing_ps - timing.delay_ps - bit_parity * timing.ui_ps;
    double low = r.peak_tau(bit_parity) - timing.ui_ps;
    return tau - period * std::floor((tau - low) / period);
}

struct Path {
    double tau = 0;         // ps after the sampled bit's start
    dibit::Cursors cursors;
    dibit::Eye eye;
    double offset = 0;      // V, fitted offset at that instant
};

struct Evaluation {
    int code = 0;
    Path even, odd;
    double height() const { return std::min(even.eye.height(), odd.eye.height()); }
};

// The window is the lane's compared bits after the preamble. Their history
// comes from the PRBS7 period, as in the lane after its preamble.
inline Evaluation evaluate(const dibit::Responses& r, const dibit::Pattern& bits, const ClockTable& clocks,
                           const Timing& timing, long preamble, int code) {
    Evaluation e;
    e.code = code;
    const Column* column[2] = {&clocks.clk0, &clocks.clk180};
    Path* path[2] = {&e.even, &e.odd};
    for (int p : {0, 1}) {
        Path& x = *path[p];
        x.tau = sampled_tau(r, p, (*column[p])[code], timing);
        x.cursors = dibit::cursors(r, p, x.tau);
        x.eye = dibit::conditioned_eye(r, bits, p, x.tau, preamble, compared_bits);
        x.offset = r.offset_at(p * r.ui_ps + x.tau);
    }
    return e;
}

// Device noise, slicer kickback on the CTLE output and the slicers' aperture
// delay are not modelled, and the record is the front end's alone, so the eye
// is the noiseless eye at the clock pins' crossings.
inline Evaluation choose_code(const dibit::Responses& r, const dibit::Pattern& bits, const ClockTable& clocks,
                              const Timing& timing, long preamble) {
    Evaluation best = evaluate(r, bits, clocks, timing, preamble, 0);
    for (int code = 1; code < table_rows; ++code) {
        Evaluation e = evaluate(r, bits, clocks, timing, preamble, code);
        if (e.height() > best.height()) best = e;
    }
    return best;
}

// ---------------------------------------------------------------------------
// Thresholds
// ---------------------------------------------------------------------------

struct DacSetting {
    int code = 0;
    double threshold_mv = 0;  // from the table at that code
    bool at_limit = false;    // target beyond the table's reach
};

inline DacSetting nearest_code(const Column& column, double target_mv) {
    DacSetting s;
    double low = column[0], high = column[0];
    for (int c = 0; c < table_rows; ++c) {
        if (std::fabs(column[c] - target_mv) < std::fabs(column[s.code] - target_mv)) s.code = c;
        low = std::min(low, column[c]);
        high = std::max(high, column[c]);
    }
    s.threshold_mv = column[s.code];
    s.at_limit = target_mv < low || target_mv > high;
    return s;
}

struct Stream {
    std::string name;
    double target_p_mv = 0, target_m_mv = 0;
    DacSetting plus, minus;
};

struct Plan {
    Evaluation choice;
    int data_code = 0, edge_code = 0;
    std::array<Stream, 4> streams;
    double expected_clk0 = 0, expected_clk90 = 0, expected_clk180 = 0, expected_clk270 = 0;
    int at_limit() const {
        int count = 0;
        for (const auto& s : streams) count += s.plus.at_limit + s.minus.at_limit;
        return count;
    }
};

inline double wrap_period(double t) {
    double x = std::fmod(t, clock_period_ps);
    return x < 0 ? x + clock_period_ps : x;
}

// Each data slicer pair is centred on its own path's h1 around the fitted
// offset. An edge pair is steered by the data bit before its transition, whose
// post-cursor at the next data sample is the other path's h1, and it takes
// half of that, the edge lying half a UI from both samples.
inline Plan make_plan(const dibit::Responses& r, const dibit::Pattern& bits, const ClockTable& clocks,
                      const DacTable& dac, const Timing& timing, long preamble) {
    Plan plan;
    plan.choice = choose_code(r, bits, clocks, timing, preamble);
    plan.data_code = plan.choice.code;
    plan.edge_code = pi_code::wrap(plan.data_code + 16);

    double edge_even_offset = r.offset_at(timing.clock_ps + clocks.clk90[plan.edge_code] - timing.delay_ps);
    double edge_odd_offset = r.offset_at(timing.clock_ps + clocks.clk270[plan.edge_code] - timing.delay_ps);
    const auto& even = plan.choice.even;
    const auto& odd = plan.choice.odd;
    struct Target {
        const char* name;
        double centre, h1;
    };
    const Target targets[4] = {{"data_even", even.offset, even.cursors.h1},
                               {"data_odd", odd.offset, odd.cursors.h1},
                               {"edge_even", edge_even_offset, odd.cursors.h1 / 2},
                               {"edge_odd", edge_odd_offset, even.cursors.h1 / 2}};
    for (int i = 0; i < 4; ++i) {
        Stream& s = plan.streams[i];
        s.name = targets[i].name;
        s.target_p_mv = 1e3 * (targets[i].centre + targets[i].h1);
        s.target_m_mv = 1e3 * (targets[i].centre - targets[i].h1);
        s.plus = nearest_code(dac.plus, s.target_p_mv);
        s.minus = nearest_code(dac.minus, s.target_m_mv);
    }

    plan.expected_clk0 = wrap_period(clocks.clk0[plan.data_code]);
    plan.expected_clk180 = wrap_period(clocks.clk180[plan.data_code]);
    plan.expected_clk90 = wrap_period(clocks.clk90[plan.edge_code]);
    plan.expected_clk270 = wrap_period(clocks.clk270[plan.edge_code]);
    return plan;
}

// ---------------------------------------------------------------------------
// Output files
// ---------------------------------------------------------------------------

inline void write_codes(const std::string& path, const Plan& plan) {
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw std::runtime_error(path + ": cannot write");
    std::fprintf(out, "phase_code = %d\ndata_code = %d\nedge_code = %d\n", plan.data_code, plan.data_code,
                 plan.edge_code);
    for (const auto& s : plan.streams) {
        std::fprintf(out, "code_p_%s = %d\n", s.name.c_str(), s.plus.code);
        std::fprintf(out, "code_m_%s = %d\n", s.name.c_str(), s.minus.code);
        std::fprintf(out, "threshold_p_%s_mv = %.3f\n", s.name.c_str(), s.plus.threshold_mv);
        std::fprintf(out, "threshold_m_%s_mv = %.3f\n", s.name.c_str(), s.minus.threshold_mv);
    }
    std::fprintf(out, "expected_clk0_ps = %.3f\n", plan.expected_clk0);
    std::fprintf(out, "expected_clk90_ps = %.3f\n", plan.expected_clk90);
    std::fprintf(out, "expected_clk180_ps = %.3f\n", plan.expected_clk180);
    std::fprintf(out, "expected_clk270_ps = %.3f\n", plan.expected_clk270);
    std::fprintf(out, "h1_even_mv = %.3f\n", 1e3 * plan.choice.even.cursors.h1);
    std::fprintf(out, "h1_odd_mv = %.3f\n", 1e3 * plan.choice.odd.cursors.h1);
    if (std::fclose(out) != 0) throw std::runtime_error(path + ": write failed");
}

// One DC source a control pin of rx_lane, at 0 or vdd.
inline void write_sources(const std::string& path, const Plan& plan) {
    std::ostringstream text;
    auto source = [&](const std::string& pin, bool high) {
        text << "vctl_" << pin << " " << pin << " 0 dc " << (high ? "{vdd}" : "0") << "\n";
    };

    text << "* codes.sp  control levels for data code " << plan.data_code << " and edge code " << plan.edge_code
         << "\n\n* mixers\n";
    const std::pair<const char*, int> mixers[2] = {{"data", plan.data_code}, {"edge", plan.edge_code}};
    for (const auto& [name, code] : mixers) {
        auto controls = pi_code::controls(code);
        for (int k = 0; k < pi_code::cells; ++k)
            source("cell_" + std::string(name) + "_" + std::to_string(k), controls.cell[k]);
        source("sign_i_" + std::string(name), controls.sign_i);
        source("sign_q_" + std::string(name), controls.sign_q);
    }

    text << "\n* slicer thresholds\n";
    for (const auto& s : plan.streams)
        for (const auto& [side, code] : {std::pair<const char*, int>{"p", s.plus.code}, {"m", s.minus.code}})
            for (int bit = 0; bit < 6; ++bit)
                source("code_" + std::string(side) + "_" + s.name + "_" + std::to_string(bit), (code >> bit) & 1);

    text << "\n* modes\n";
    for (const char* pin : {"cal_short", "force_en", "force_val"}) source(pin, false);

    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": cannot write");
    out << text.str();
    if (!out) throw std::runtime_error(path + ": write failed");
}

}  // namespace codes
