// ============================================================================
// aperture.hpp  slicer sampling instant against its clock-pin crossing
// ============================================================================
#pragma once

#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

namespace aperture {

constexpr double search_ps = 250;   // input crossing taken within this of the pin crossing
constexpr double read_ahead_ps = 60; // decision read this long before the next rising edge
constexpr double overlap_limit_ps = 6;
constexpr int min_each_side = 3;

struct Sample {
    double offset_ps = 0;  // input zero crossing minus clock-pin crossing
    bool late = false;     // decision took the new level, so the instant lies after the crossing
};

struct Boundary {
    double ps = 0;           // effective sampling instant after the pin crossing
    double overlap_ps = 0;   // width over which late and early decisions mix, 0 if clean
    int samples = 0;
};

struct Result {
    Boundary even, odd;
    double ps = 0;  // mean of the two
};

// The instant lies above every late sample's offset and below every early one.
inline Boundary boundary(const std::vector<Sample>& samples, const std::string& what) {
    double highest_late = -INFINITY, lowest_early = INFINITY;
    int late = 0, early = 0;
    for (const auto& s : samples) {
        if (s.late) {
            highest_late = std::max(highest_late, s.offset_ps);
            ++late;
        } else {
            lowest_early = std::min(lowest_early, s.offset_ps);
            ++early;
        }
    }
    if (late < min_each_side || early < min_each_side)
        throw std::runtime_error(what + ": sweep does not straddle the sampling instant (" + std::to_string(late) +
                                 " late, " + std::to_string(early) + " early decisions)");
    Boundary b;
    b.samples = late + early;
    b.ps = (highest_late + lowest_early) / 2;
    b.overlap_ps = std::max(0.0, highest_late - lowest_early);
    if (b.overlap_ps > overlap_limit_ps)
        throw std::runtime_error(what + ": late and early decisions mix over " + std::to_string(b.overlap_ps) + " ps");
    return b;
}

// One path: each rising pin crossing after from_ps with an input crossing of
// the given direction close to it.
inline std::vector<Sample> path_samples(const std::vector<double>& time, const std::vector<double>& vin,
                                        const std::vector<double>& clock, const std::vector<double>& decision,
                                        double half, double from_ps, bool rising_input) {
    auto pins = wave::crossings(time, clock, half, wave::Edge::rising);
    auto inputs = wave::crossings(time, vin, 0, rising_input ? wave::Edge::rising : wave::Edge::falling);
    std::vector<Sample> samples;
    for (size_t i = 0; i + 1 < pins.size(); ++i) {
        double pin = pins[i];
        if (pin < from_ps) continue;
        auto it = std::lower_bound(inputs.begin(), inputs.end(), pin - search_ps);
        if (it == inputs.end() || *it > pin + search_ps) continue;
        bool high = wave::at(time, decision, pins[i + 1] - read_ahead_ps) > half;
        samples.push_back({*it - pin, high == rising_input});
    }
    return samples;
}

// Columns: time vin clk0 clk180 dec_even dec_odd. The even pair sees rising
// ramps at clk0 and the odd pair falling ones at clk180, so a threshold off
// zero moves the two boundaries in opposite directions and the mean holds.
inline Result measure(const wave::Table& record, double vdd, double from_ps) {
    if (!(vdd > 0)) throw std::runtime_error("vdd must be positive");
    for (const char* name : {"vin", "clk0", "clk180", "dec_even", "dec_odd"})
        if (!record.has(name)) throw std::runtime_error(std::string("column '") + name + "' missing");
    std::vector<double> time;
    for (double t : record["time"]) time.push_back(t * 1e12);
    double half = vdd / 2;
    Result r;
    r.even = boundary(path_samples(time, record["vin"], record["clk0"], record["dec_even"], half, from_ps, true),
                      "even pair");
    r.odd = boundary(path_samples(time, record["vin"], record["clk180"], record["dec_odd"], half, from_ps, false),
                     "odd pair");
    r.ps = (r.even.ps + r.odd.ps) / 2;
    return r;
}

}  // namespace aperture
