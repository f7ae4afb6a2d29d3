// ============================================================================
// clocks.hpp  half-period and duty error of the four slicer clocks
// ============================================================================
#pragma once

#include "wave.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

namespace clocks {

constexpr double period_ps = 1000;
constexpr double half_ps = period_ps / 2;
constexpr int least_periods = 4;

const std::array<std::string, 4> names = {"clock0", "clock90", "clock180", "clock270"};

struct Edges {
    std::vector<double> rising, falling;  // ps
};

struct Result {
    std::array<double, 4> duty_ps{};       // largest |high time - 500| of each clock
    std::array<double, 2> half_ps{};       // largest |delay - 500|: clock180 after clock0, clock270 after clock90
    double duty_error_ps = 0, half_period_error_ps = 0;
    double quarter_ps = 0;                 // mean delay of clock90 after clock0
    int periods = 0;                       // clock0 periods in the window
};

// Mid-level crossings of one clock from start_ps on. A clock that does not
// switch rail to rail, or whose period is not 1 ns, is an error.
inline Edges edges_of(const wave::Table& table, const std::string& column, double start_ps) {
    const auto& time = table["time"];
    const auto& v = table[column];
    std::vector<double> t_window, v_window;
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] * 1e12 >= start_ps) {
            t_window.push_back(time[i]);
            v_window.push_back(v[i]);
        }
    if (t_window.size() < 2) throw std::runtime_error(column + ": no samples after the settling time");
    auto [low, high] = std::minmax_element(v_window.begin(), v_window.end());
    if (*high - *low < 1.0) throw std::runtime_error(column + " does not switch rail to rail");
    double level = (*high + *low) / 2;

    Edges result;
    for (double t : wave::crossings(t_window, v_window, level, wave::Edge::rising)) result.rising.push_back(t * 1e12);
    for (double t : wave::crossings(t_window, v_window, level, wave::Edge::falling)) result.falling.push_back(t * 1e12);
    if (static_cast<int>(result.rising.size()) < least_periods + 1)
        throw std::runtime_error(column + " has fewer than " + std::to_string(least_periods + 1) + " rising edges");
    for (size_t k = 1; k < result.rising.size(); ++k)
        if (std::fabs(result.rising[k] - result.rising[k - 1] - period_ps) > 0.1 * period_ps)
            throw std::runtime_error(column + " is not a 1 GHz clock");
    return result;
}

// First time in sorted edges after t, or a negative number.
inline double next_after(const std::vector<double>& edges, double t) {
    auto it = std::upper_bound(edges.begin(), edges.end(), t);
    return it == edges.end() ? -1 : *it;
}

// Largest |high time - 500 ps| over every whole high phase.
inline double duty_error(const Edges& e) {
    double worst = 0;
    int counted = 0;
    for (double rise : e.rising) {
        double fall = next_after(e.falling, rise);
        if (fall < 0) break;
        worst = std::max(worst, std::fabs(fall - rise - half_ps));
        ++counted;
    }
    if (counted < least_periods) throw std::runtime_error("too few high phases in the window");
    return worst;
}

// Largest |delay - 500 ps| from each rising edge of first to the next of second.
inline double half_period_error(const Edges& first, const Edges& second) {
    double worst = 0;
    int counted = 0;
    for (double rise : first.rising) {
        double next = next_after(second.rising, rise);
        if (next < 0) break;
        worst = std::max(worst, std::fabs(next - rise - half_ps));
        ++counted;
    }
    if (counted < least_periods) throw std::runtime_error("too few rising edge pairs in the window");
    return worst;
}

inline Result measure(const wave::Table& table, double start_ps) {
    std::array<Edges, 4> e;
    for (size_t k = 0; k < names.size(); ++k) e[k] = edges_of(table, names[k], start_ps);

    Result result;
    for (size_t k = 0; k < names.size(); ++k) {
        result.duty_ps[k] = duty_error(e[k]);
        result.duty_error_ps = std::max(result.duty_error_ps, result.duty_ps[k]);
    }
    result.half_ps[0] = half_period_error(e[0], e[2]);
    result.half_ps[1] = half_period_error(e[1], e[3]);
    result.half_period_error_ps = std::max(result.half_ps[0], result.half_ps[1]);

    double sum = 0;
    int count = 0;
    for (double rise : e[0].rising) {
        double next = next_after(e[1].rising, rise);
        if (next < 0) break;
        sum += next - rise;
        ++count;
    }
    if (count == 0) throw std::runtime_error("clock90 never follows clock0");
    result.quarter_ps = sum / count;
    result.periods = static_cast<int>(e[0].rising.size()) - 1;
    return result;
}

}  // namespace clocks
