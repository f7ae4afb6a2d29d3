// ============================================================================
// eye_margin.hpp  eye height and horizontal opening, tap on or off
// ============================================================================
#pragma once

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "../model/dibit.hpp"

namespace eye_margin {

// ---------------------------------------------------------------------------
// Levels at one sampling instant
// ---------------------------------------------------------------------------

// Lowest one and highest zero of one path, kept apart by the previous bit.
// With the tap off one threshold serves both previous bits, so the two
// groups are merged.
struct Levels {
    double lowest_one[2] = {0, 0};
    double highest_zero[2] = {0, 0};
};

inline Levels levels(const dibit::Responses& r, const dibit::Pattern& bits, int bit_parity, double tau, long first,
                     long count, bool tap) {
    const double inf = std::numeric_limits<double>::infinity();
    Levels x;
    for (int p : {0, 1}) x.lowest_one[p] = inf, x.highest_zero[p] = -inf;
    for (long n = first; n < first + count; ++n) {
        if (dibit::parity(n) != bit_parity) continue;
        double v = dibit::sample(r, bits, n, tau);
        int group = tap ? bits.bit(n - 1) : 0;
        if (bits.bit(n)) x.lowest_one[group] = std::min(x.lowest_one[group], v);
        else x.highest_zero[group] = std::max(x.highest_zero[group], v);
    }
    if (!tap) x.lowest_one[1] = x.lowest_one[0], x.highest_zero[1] = x.highest_zero[0];
    for (int p : {0, 1})
        if (!std::isfinite(x.lowest_one[p]) || !std::isfinite(x.highest_zero[p]))
            throw std::runtime_error("eye: the window lacks a one or a zero after a previous " + std::to_string(p));
    return x;
}

// Thresholds of both paths, [path][previous bit].
struct Thresholds {
    double value[2][2] = {{0, 0}, {0, 0}};
};

// Each threshold in the middle of its own opening.
inline Thresholds centred(const Levels (&at)[2]) {
    Thresholds t;
    for (int path : {0, 1})
        for (int p : {0, 1}) t.value[path][p] = 0.5 * (at[path].lowest_one[p] + at[path].highest_zero[p]);
    return t;
}

// Twice the smallest distance of a one or a zero from its threshold, so that
// with centred thresholds it equals the smaller vertical opening.
inline double margin(const Levels (&at)[2], const Thresholds& t) {
    double worst = std::numeric_limits<double>::infinity();
    for (int path : {0, 1})
        for (int p : {0, 1}) {
            double th = t.value[path][p];
            worst = std::min(worst, 2 * std::min(at[path].lowest_one[p] - th, th - at[path].highest_zero[p]));
        }
    return worst;
}

// Vertical opening of both paths, each sampled tau after its own bit's start,
// since clk0 and clk180 come from one mixer code. The smaller counts.
inline double height(const dibit::Responses& r, const dibit::Pattern& bits, double tau, long first, long count,
                     bool tap) {
    Levels at[2] = {levels(r, bits, 0, tau, first, count, tap), levels(r, bits, 1, tau, first, count, tap)};
    return margin(at, centred(at));
}

// ---------------------------------------------------------------------------
// Horizontal opening
// ---------------------------------------------------------------------------

struct Opening {
    double tau_ps = 0;      // sampling instant of the tallest eye
    double height = 0;      // V, at tau_ps
    Thresholds thresholds;  // centred at tau_ps
    double left_ps = 0;     // where the margin closes before tau_ps
    double right_ps = 0;    // and after it
    double width_ui = 0;    // (right - left) / UI, zero for a closed eye
};

struct Sweep {
    double step_ps = 5;
    double span_ui = 1;     // searched each side of the even response's peak
    double level = 0;       // V, margin at which the eye counts as open
};

// The tallest eye on the grid sets the thresholds, which are then held while
// the phase walks to each side until the margin falls below the level, as the
// slicers' DACs stay put while the clock moves. The crossing is placed
// linearly between grid points. A walk that runs off the searched span is an
// error, because the edge of the opening was not found.
inline Opening horizontal(const dibit::Responses& r, const dibit::Pattern& bits, long first, long count, bool tap,
                          const Sweep& sweep = {}) {
    if (!(sweep.step_ps > 0) || !(sweep.span_ui > 0)) throw std::invalid_argument("opening: bad sweep");
    double centre = r.peak_tau(0);
    long steps = std::lround(sweep.span_ui * r.ui_ps / sweep.step_ps);
    auto tau_of = [&](long i) { return centre + i * sweep.step_ps; };

    Opening o;
    long best = -steps;
    o.height = -std::numeric_limits<double>::infinity();
    for (long i = -steps; i <= steps; ++i) {
        double v = height(r, bits, tau_of(i), first, count, tap);
        if (v > o.height) o.height = v, best = i;
    }
    o.tau_ps = tau_of(best);
    Levels at_best[2] = {levels(r, bits, 0, o.tau_ps, first, count, tap),
                         levels(r, bits, 1, o.tau_ps, first, count, tap)};
    o.thresholds = centred(at_best);
    if (o.height <= sweep.level) {
        o.left_ps = o.right_ps = o.tau_ps;
        return o;
    }

    auto margin_at = [&](long i) {
        Levels at[2] = {levels(r, bits, 0, tau_of(i), first, count, tap),
                        levels(r, bits, 1, tau_of(i), first, count, tap)};
        return margin(at, o.thresholds);
    };
    auto edge = [&](int direction) {
        double inside = o.height;
        for (long i = best + direction; i >= -steps && i <= steps; i += direction) {
            double v = margin_at(i);
            if (v <= sweep.level) {
                double fraction = (inside - sweep.level) / (inside - v);
                return tau_of(i - direction) + direction * fraction * sweep.step_ps;
            }
            inside = v;
        }
        throw std::runtime_error("opening: the eye is still open at the end of the searched span");
    };
    o.left_ps = edge(-1);
    o.right_ps = edge(+1);
    o.width_ui = (o.right_ps - o.left_ps) / r.ui_ps;
    return o;
}

}  // namespace eye_margin
