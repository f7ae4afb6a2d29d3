// ============================================================================
// dac_table.hpp  slicer thresholds against trim code
// ============================================================================
#pragma once

#include "wave.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

namespace dac_table {

constexpr int codes = 64;

// One clock of the ramp run: the input just before the rising edge, the code
// held at the edge, and each slicer's decision just before the next edge.
struct Cycle {
    double time = 0;
    double vin = 0;
    int code = 0;
    bool plus = false;
    bool minus = false;
};

struct Threshold {
    int code = 0;
    double plus_mv = 0;
    double minus_mv = 0;
};

// ---------------------------------------------------------------- sampling
// Columns: time vin clk hi_b lo_b code supply. hi_b and lo_b are the inverted
// outputs of the +h1 and -h1 slicers' latches, so low means a decision of 1.
inline std::vector<Cycle> sample(const wave::Table& record) {
    for (const char* name : {"vin", "clk", "hi_b", "lo_b", "code", "supply"})
        if (!record.has(name)) throw std::runtime_error(std::string("column '") + name + "' missing");
    const auto& time = record["time"];
    const auto& supply = record["supply"];
    double vdd = supply[supply.size() / 2];
    if (!(vdd > 1.0 && vdd < 2.5)) throw std::runtime_error("supply column is not a 1.8 V supply");
    double level = vdd / 2;

    auto edges = wave::crossings(time, record["clk"], level, wave::Edge::rising);
    if (edges.size() < 3) throw std::runtime_error("fewer than three clock edges");

    // The input is read 20 ps ahead of the edge, before the kickback.
    std::vector<Cycle> cycles;
    for (size_t i = 0; i + 1 < edges.size(); ++i) {
        double edge = edges[i];
        if (edge - 20e-12 < time.front()) continue;
        double code = wave::at(time, record["code"], edge);
        if (std::fabs(code - std::round(code)) > 0.05)
            throw std::runtime_error("code is changing at the clock edge at " + std::to_string(edge * 1e9) + " ns");
        Cycle cycle;
        cycle.time = edge;
        cycle.vin = wave::at(time, record["vin"], edge - 20e-12);
        cycle.code = static_cast<int>(std::lround(code));
        if (cycle.code < 0 || cycle.code >= codes) throw std::runtime_error("code outside 0..63");
        double read = edges[i + 1] - 50e-12;
        cycle.plus = wave::at(time, record["hi_b"], read) < level;
        cycle.minus = wave::at(time, record["lo_b"], read) < level;
        cycles.push_back(cycle);
    }
    return cycles;
}

// ---------------------------------------------------------------- thresholds
// Only the rising part of a code's run counts: the longest tail of the run in
// which every clock raises the input by more than a quarter of the typical
// step. The clocks at the bottom of the window, where the trim nodes settle,
// drop out that way. The threshold is halfway between the first 1 and the last
// 0 on the ramp. Near the threshold a decision may alternate over a millivolt
// or so, because each decision moves the next one's threshold slightly; a band
// wider than 3 mV fails, and so does a run whose decisions fall as the input
// rises.
constexpr double dither_limit_mv = 3.0;

inline double crossing_mv(const std::vector<Cycle>& run, bool Cycle::*decision, int code, const char* slicer) {
    std::string where = std::string(slicer) + " slicer at code " + std::to_string(code) + ": ";
    if (run.size() < 8) throw std::runtime_error(where + "fewer than 8 clocks");

    std::vector<double> last_steps;
    for (size_t i = run.size() - 7; i < run.size(); ++i) last_steps.push_back(run[i].vin - run[i - 1].vin);
    std::sort(last_steps.begin(), last_steps.end());
    double typical = last_steps[last_steps.size() / 2];
    if (!(typical > 1e-5)) throw std::runtime_error(where + "input does not ramp");

    size_t start = run.size() - 1;
    while (start > 0 && run[start].vin - run[start - 1].vin > 0.25 * typical) --start;
    std::vector<const Cycle*> ramp;
    for (size_t i = start; i < run.size(); ++i) ramp.push_back(&run[i]);
    if (ramp.size() < 4) throw std::runtime_error(where + "fewer than 4 clocks on the ramp");

    const Cycle* first_one = nullptr;
    const Cycle* last_zero = nullptr;
    for (const auto* cycle : ramp) {
        if (cycle->*decision && !first_one) first_one = cycle;
        if (!(cycle->*decision)) last_zero = cycle;
    }
    if (!first_one || !last_zero) throw std::runtime_error(where + "threshold outside the ramp window");
    double band_mv = (last_zero->vin - first_one->vin) * 1e3;
    if (band_mv > dither_limit_mv)
        throw std::runtime_error(where + "decisions do not rise cleanly with the input (" + std::to_string(band_mv) +
                                 " mV band)");
    return (first_one->vin + last_zero->vin) / 2 * 1e3;
}

// Consecutive clocks at one code form its run; a code may appear once.
inline std::vector<Threshold> measure(const std::vector<Cycle>& cycles) {
    std::vector<Threshold> result;
    std::array<bool, codes> seen{};
    size_t start = 0;
    while (start < cycles.size()) {
        size_t end = start;
        while (end < cycles.size() && cycles[end].code == cycles[start].code) ++end;
        int code = cycles[start].code;
        if (seen[code]) throw std::runtime_error("code " + std::to_string(code) + " appears in two runs");
        seen[code] = true;
        std::vector<Cycle> run(cycles.begin() + start, cycles.begin() + end);
        if (run.size() < 8) throw std::runtime_error("code " + std::to_string(code) + ": fewer than 8 clocks");
        result.push_back({code, crossing_mv(run, &Cycle::plus, code, "+h1"),
                          crossing_mv(run, &Cycle::minus, code, "-h1")});
        start = end;
    }
    std::sort(result.begin(), result.end(), [](const Threshold& a, const Threshold& b) { return a.code < b.code; });
    return result;
}

// ---------------------------------------------------------------- table
// Codes between the measured ones are interpolated on a straight line. Every
// threshold must rise with the code, so a DAC of the wrong sign fails here.
inline std::vector<Threshold> fill(const std::vector<Threshold>& measured) {
    if (measured.size() < 2 || measured.front().code != 0 || measured.back().code != codes - 1)
        throw std::runtime_error("codes 0 and 63 must both be measured");
    for (size_t i = 1; i < measured.size(); ++i)
        if (!(measured[i].plus_mv > measured[i - 1].plus_mv && measured[i].minus_mv > measured[i - 1].minus_mv))
            throw std::runtime_error("threshold does not rise from code " + std::to_string(measured[i - 1].code) +
                                     " to code " + std::to_string(measured[i].code));

    std::vector<Threshold> table;
    size_t segment = 0;
    for (int code = 0; code < codes; ++code) {
        while (measured[segment + 1].code < code) ++segment;
        const auto& a = measured[segment];
        const auto& b = measured[segment + 1];
        double fraction = double(code - a.code) / (b.code - a.code);
        table.push_back({code, a.plus_mv + fraction * (b.plus_mv - a.plus_mv),
                         a.minus_mv + fraction * (b.minus_mv - a.minus_mv)});
    }
    return table;
}

inline void write(const std::string& path, const std::vector<Threshold>& table) {
    if (table.size() != codes) throw std::runtime_error("table does not hold 64 codes");
    FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw std::runtime_error(path + ": cannot write");
    std::fprintf(out, "code threshold_p_mv threshold_m_mv\n");
    for (const auto& row : table) std::fprintf(out, "%d %.3f %.3f\n", row.code, row.plus_mv, row.minus_mv);
    if (std::fclose(out) != 0) throw std::runtime_error(path + ": write failed");
}

}  // namespace dac_table
