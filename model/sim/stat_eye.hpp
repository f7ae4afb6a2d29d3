// ============================================================================
// stat_eye.hpp  statistical eye on the even and odd bit responses
// ============================================================================
#pragma once

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <map>
#include <memory>
#include <stdexcept>
#include <vector>

#include "blocks.hpp"
#include "link.hpp"

namespace sim {

struct StatSettings {
    double ber = 1e-12;
    double noise_mv = 1.5;      // rms at the slicer input, CTLE and slicer together
    double jitter_rms_ps = 1;   // every sampling instant
    double dcd = 0;             // transmitter, as Knobs::dcd
    bool tap = true;            // speculative first tap: each previous bit its own threshold
    double bin_mv = 0.2;
    double tau_step_ps = 2;
};

// Cursors of bit n of one parity sampled tau after its own start:
// cursor[m] is bit n - m's contribution per unit symbol, m from -pre.
struct CursorSet {
    int pre = 0;
    std::vector<double> value;  // index m + pre
    double offset = 0;          // fitted offset at that instant, V
    double at(int m) const {
        int i = m + pre;
        return i >= 0 && i < static_cast<int>(value.size()) ? value[i] : 0;
    }
};

// ---------------------------------------------------------------------------
// Cursors with the transmitter's duty-cycle distortion
// ---------------------------------------------------------------------------

class CursorSource {
public:
    CursorSource(const Blocks& blocks, double dcd) : blocks_(blocks), knobs_(make_knobs(dcd)), tx_(blocks, knobs_) {}

    CursorSet at(int parity, double tau) const {
        const long n = 2 * reference_pair + parity;
        const double t = tx_.start(n) + tau;
        const double first = tx_.first_ps(), last = first + tx_.step_ps() * (tx_.pulse(0).size() - 1);
        CursorSet c;
        int pre = 0;
        while (t - tx_.start(n + pre + 1) >= first) ++pre;
        int post = 0;
        while (t - tx_.start(n - post - 1) <= last) ++post;
        c.pre = pre;
        for (int m = -pre; m <= post; ++m)
            c.value.push_back(tx_.response(static_cast<int>((n - m) & 1), t - tx_.start(n - m)));
        c.offset = blocks_.responses.offset_at(t - blocks_.delay_ps);
        return c;
    }

    // Time of the best sampling instant is searched around each parity's peak.
    double peak_tau(int parity) const {
        const auto& p = tx_.pulse(parity);
        size_t i = std::max_element(p.begin(), p.end()) - p.begin();
        return tx_.first_ps() + tx_.step_ps() * i;
    }

    double ui_ps() const { return tx_.ui_ps(); }

    // tau of bit n of this parity sampled at absolute time t modulo the 2-UI period
    double tau_of(int parity, double t) const {
        const long n = 2 * reference_pair + parity;
        double period = 2 * tx_.ui_ps();
        double tau = t - tx_.start(n);
        double low = peak_tau(parity) - tx_.ui_ps();
        return tau - period * std::floor((tau - low) / period);
    }

private:
    static Knobs make_knobs(double dcd) {
        Knobs k;
        k.dcd = dcd;
        return k;
    }
    static constexpr long reference_pair = 1000;
    const Blocks& blocks_;
    Knobs knobs_;
    Transmitter tx_;
};

// h1 where a path sampled: its own clock column (clk0 for path 0, clk180 for
// path 1) at a fractional data code, interpolated between the two codes
// beside it, for the parity of the bits that the path took.
inline double h1_sampled_mv(const Blocks& blocks, int path, int parity, double code) {
    if (path < 0 || path > 1 || parity < 0 || parity > 1) throw std::invalid_argument("h1_sampled_mv: no such path");
    if (!(code >= 0 && code < 64)) throw std::invalid_argument("h1_sampled_mv: code outside 0 to 64");
    CursorSource cursors(blocks, 0);
    const codes::Column* column[2] = {&blocks.clocks.clk0, &blocks.clocks.clk180};
    int below = static_cast<int>(std::floor(code));
    double fraction = code - below;
    double h1 = 0;
    for (int k : {0, 1}) {
        double t = (*column[path])[pi_code::wrap(below + k)] + blocks.aperture_ps;
        h1 += (k == 0 ? 1 - fraction : fraction) * 1e3 * cursors.at(parity, cursors.tau_of(parity, t)).at(1);
    }
    return h1;
}

// ---------------------------------------------------------------------------
// Distribution of the remaining ISI
// ---------------------------------------------------------------------------

// Probability on a voltage grid of the sum of the given cursors times
// independent equiprobable symbols; each cursor is split between the two
// bins beside it so that the mean stays exact.
class Distribution {
public:
    Distribution(const std::vector<double>& cursors, double bin) : bin_(bin) {
        double reach = 0;
        for (double c : cursors) reach += std::fabs(c);
        half_ = static_cast<long>(std::ceil(reach / bin)) + 2;
        std::vector<double> p(2 * half_ + 1, 0), next(p.size());
        p[half_] = 1;
        for (double c : cursors) {
            double x = std::fabs(c) / bin;
            long k = static_cast<long>(std::floor(x));
            double f = x - k;
            std::fill(next.begin(), next.end(), 0);
            for (long i = 0; i < static_cast<long>(p.size()); ++i) {
                if (p[i] == 0) continue;
                double w = 0.5 * p[i];
                for (int sign : {-1, 1}) {
                    long j = i + sign * k;
                    long j2 = j + sign;
                    if (j >= 0 && j < static_cast<long>(p.size())) next[j] += w * (1 - f);
                    if (j2 >= 0 && j2 < static_cast<long>(p.size())) next[j2] += w * f;
                }
            }
            p.swap(next);
        }
        pdf_ = p;
        cdf_.resize(p.size());
        double sum = 0;
        for (size_t i = 0; i < p.size(); ++i) cdf_[i] = (sum += p[i]);
    }

    double value(long i) const { return (i - half_) * bin_; }

    // P(X + mean + noise < threshold)
    double below(double threshold, double mean, double sigma) const {
        double x = threshold - mean;
        if (sigma <= 0) {
            long i = static_cast<long>(std::ceil(x / bin_ - 1e-9)) + half_ - 1;
            if (i < 0) return 0;
            if (i >= static_cast<long>(cdf_.size())) return 1;
            return cdf_[i];
        }
        const double reach = 9 * sigma;
        long low = static_cast<long>(std::floor((x - reach) / bin_)) + half_;
        long high = static_cast<long>(std::ceil((x + reach) / bin_)) + half_;
        double sum = 0;
        if (low > 0) sum += cdf_[std::min<long>(low - 1, cdf_.size() - 1)];
        for (long i = std::max<long>(low, 0); i <= std::min<long>(high, pdf_.size() - 1); ++i)
            if (pdf_[i] > 0) sum += pdf_[i] * 0.5 * std::erfc((value(i) - x) / (sigma * std::sqrt(2.0)));
        return sum;
    }

    double above(double threshold, double mean, double sigma) const {
        // mirror: P(X + mean > T) = P(-X - mean < -T), and X is symmetric
        return below(-threshold, -mean, sigma);
    }

private:
    double bin_;
    long half_ = 0;
    std::vector<double> pdf_, cdf_;
};

// ---------------------------------------------------------------------------
// Statistical eye
// ---------------------------------------------------------------------------

struct PathResult {
    double best_tau_ps = 0;      // after the start of the sampled bit
    double eye_mv = 0;           // conditioned eye height at the target rate, at best_tau
    double main_mv = 0, h1_mv = 0;
    std::array<double, 2> threshold_mv{};  // after a 0 and after a 1 (equal with the tap off)
    double hmargin_ui = 0;       // opening at the target rate, thresholds fixed
    double left_ps = 0, right_ps = 0;  // rate crossings, tau after the bit's start
};

struct StatResult {
    std::array<PathResult, 2> path;  // even, odd
    double eye_mv() const { return std::min(path[0].eye_mv, path[1].eye_mv); }
    double hmargin_ui() const { return std::min(path[0].hmargin_ui, path[1].hmargin_ui); }
};

class StatEye {
public:
    StatEye(const Blocks& blocks, const StatSettings& settings)
        : settings_(settings), source_(blocks, settings.dcd) {
        if (!(settings.ber > 0 && settings.ber < 0.5)) throw std::invalid_argument("ber outside (0, 0.5)");
        if (settings.noise_mv < 0 || settings.jitter_rms_ps < 0) throw std::invalid_argument("negative noise");
        sigma_ = settings.noise_mv * 1e-3;
        const double sigma_t = settings.jitter_rms_ps;
        if (sigma_t > 0) {
            int count = std::max(1, static_cast<int>(std::ceil(7 * sigma_t / grid_ps)));
            double step = grid_ps, total = 0;
            for (int i = -count; i <= count; ++i) {
                double d = i * step;
                double w = std::exp(-0.5 * d * d / (sigma_t * sigma_t));
                jitter_.push_back({d, w});
                total += w;
            }
            for (auto& j : jitter_) j.second /= total;
        } else {
            jitter_.push_back({0, 1});
        }
    }

    const CursorSource& cursors() const { return source_; }

    // Levels of one condition at one instant: the ISI beyond main and h1 (and
    // h1 too with the tap off) and the means of the one and zero levels.
    struct Levels {
        Distribution rest;
        double one_mean[2], zero_mean[2];  // [previous bit]
    };

    // Instants are taken on a 0.5 ps grid and kept, since the jitter sums
    // and the edge searches revisit them many times.
    const Levels& levels(int parity, double tau) const {
        long key = 2 * std::lround(tau / grid_ps) + parity;
        auto it = cache_.find(key);
        if (it != cache_.end()) return *it->second;
        if (cache_.size() > 6000) cache_.clear();
        auto made = std::make_shared<Levels>(make_levels(parity, std::lround(tau / grid_ps) * grid_ps));
        cache_[key] = made;
        return *made;
    }

    Levels make_levels(int parity, double tau) const {
        CursorSet c = source_.at(parity, tau);
        std::vector<double> rest;
        for (int m = -c.pre; m < static_cast<int>(c.value.size()) - c.pre; ++m)
            if (m != 0 && (m != 1 || !settings_.tap)) rest.push_back(c.at(m));
        double h1 = settings_.tap ? c.at(1) : 0;
        Levels l{Distribution(rest, settings_.bin_mv * 1e-3), {}, {}};
        for (int b : {0, 1}) {
            l.one_mean[b] = c.offset + c.at(0) + (2 * b - 1) * h1;
            l.zero_mean[b] = c.offset - c.at(0) + (2 * b - 1) * h1;
        }
        return l;
    }

    // Error rate of one condition at a threshold, with jitter: the one level
    // below it and the zero level above it, each half of the bits.
    double rate(int parity, double tau, int previous, double threshold) const {
        double sum = 0;
        for (const auto& [d, w] : jitter_) {
            const Levels& l = levels(parity, tau + d);
            sum += w * 0.5 *
                   (l.rest.below(threshold, l.one_mean[previous], sigma_) +
                    l.rest.above(threshold, l.zero_mean[previous], sigma_));
        }
        return sum;
    }

    // Opening of one condition at one instant: lowest one minus highest zero,
    // each taken at the target rate, with the threshold that lies between.
    struct Opening {
        double low_one = 0, high_zero = 0;
        double height() const { return low_one - high_zero; }
        double middle() const { return 0.5 * (low_one + high_zero); }
    };

    Opening opening(int parity, double tau, int previous) const {
        std::vector<const Levels*> mixture;
        for (const auto& [d, w] : jitter_) mixture.push_back(&levels(parity, tau + d));
        auto below = [&](double t) {
            double s = 0;
            for (size_t i = 0; i < mixture.size(); ++i)
                s += jitter_[i].second * mixture[i]->rest.below(t, mixture[i]->one_mean[previous], sigma_);
            return s;
        };
        auto above = [&](double t) {
            double s = 0;
            for (size_t i = 0; i < mixture.size(); ++i)
                s += jitter_[i].second * mixture[i]->rest.above(t, mixture[i]->zero_mean[previous], sigma_);
            return s;
        };
        double span = 2.0;
        Opening o;
        // lowest one: below(t) rises with t
        double lo = -span, hi = span;
        for (int i = 0; i < 60; ++i) {
            double mid = 0.5 * (lo + hi);
            (below(mid) > settings_.ber ? hi : lo) = mid;
        }
        o.low_one = lo;
        lo = -span, hi = span;
        for (int i = 0; i < 60; ++i) {
            double mid = 0.5 * (lo + hi);
            (above(mid) > settings_.ber ? lo : hi) = mid;
        }
        o.high_zero = hi;
        return o;
    }

    double height(int parity, double tau) const {
        double h = std::numeric_limits<double>::infinity();
        for (int b : {0, 1}) h = std::min(h, opening(parity, tau, b).height());
        return h;
    }

    // Best instant, its thresholds, then the opening in time at those
    // thresholds: the span around it where the mean rate of both conditions
    // stays at or below the target.
    PathResult analyse(int parity) const {
        PathResult r;
        double ui = source_.ui_ps();
        double centre = source_.peak_tau(parity);
        double best = -std::numeric_limits<double>::infinity();
        for (double tau = centre - 0.5 * ui; tau <= centre + 0.5 * ui; tau += 4 * settings_.tau_step_ps) {
            double h = quick_height(parity, tau);
            if (h > best) best = h, r.best_tau_ps = tau;
        }
        for (double tau = r.best_tau_ps - 8 * settings_.tau_step_ps; tau <= r.best_tau_ps + 8 * settings_.tau_step_ps;
             tau += settings_.tau_step_ps) {
            double h = quick_height(parity, tau);
            if (h > best) best = h, r.best_tau_ps = tau;
        }
        return finish(parity, r.best_tau_ps);
    }

    // The same at a given instant instead of the best one.
    PathResult at(int parity, double tau) const { return finish(parity, tau); }

    StatResult run() const { return {analyse(0), analyse(1)}; }

    // Mean rate of both conditions against the instant, at the thresholds
    // of the given result.
    std::vector<std::pair<double, double>> bathtub(int parity, const PathResult& at, double from_ps, double to_ps,
                                                   double step_ps) const {
        std::vector<std::pair<double, double>> curve;
        for (double tau = from_ps; tau <= to_ps + 1e-9; tau += step_ps)
            curve.push_back({tau, 0.5 * (rate(parity, tau, 0, at.threshold_mv[0] * 1e-3) +
                                         rate(parity, tau, 1, at.threshold_mv[1] * 1e-3))});
        return curve;
    }

private:
    // height without jitter, for the search of the instant
    double quick_height(int parity, double tau) const {
        const Levels& l = levels(parity, tau);
        double h = std::numeric_limits<double>::infinity();
        for (int b : {0, 1}) {
            double lo = -2, hi = 2;
            for (int i = 0; i < 40; ++i) {
                double mid = 0.5 * (lo + hi);
                (l.rest.below(mid, l.one_mean[b], sigma_) > settings_.ber ? hi : lo) = mid;
            }
            double low_one = lo;
            lo = -2, hi = 2;
            for (int i = 0; i < 40; ++i) {
                double mid = 0.5 * (lo + hi);
                (l.rest.above(mid, l.zero_mean[b], sigma_) > settings_.ber ? lo : hi) = mid;
            }
            h = std::min(h, low_one - hi);
        }
        return h;
    }

    PathResult finish(int parity, double tau) const {
        PathResult r;
        r.best_tau_ps = tau;
        CursorSet c = source_.at(parity, tau);
        r.main_mv = 1e3 * c.at(0);
        r.h1_mv = 1e3 * c.at(1);
        r.eye_mv = std::numeric_limits<double>::infinity();
        for (int b : {0, 1}) {
            Opening o = opening(parity, tau, b);
            r.eye_mv = std::min(r.eye_mv, 1e3 * o.height());
            r.threshold_mv[b] = 1e3 * o.middle();
        }
        if (!settings_.tap) r.threshold_mv[0] = r.threshold_mv[1] = 0.5 * (r.threshold_mv[0] + r.threshold_mv[1]);

        // walk out from the instant on each side
        auto total = [&](double t) {
            return 0.5 * (rate(parity, t, 0, r.threshold_mv[0] * 1e-3) + rate(parity, t, 1, r.threshold_mv[1] * 1e-3));
        };
        if (!(r.eye_mv > 0) || total(tau) > settings_.ber) {
            r.hmargin_ui = 0;
            r.left_ps = r.right_ps = tau;
            return r;
        }
        double ui = source_.ui_ps();
        auto edge = [&](int direction) {
            double inside = tau, step = settings_.tau_step_ps;
            double outside = tau + direction * step;
            while (std::fabs(outside - tau) < ui && total(outside) <= settings_.ber) {
                inside = outside;
                outside += direction * step;
            }
            for (int i = 0; i < 12; ++i) {
                double mid = 0.5 * (inside + outside);
                (total(mid) <= settings_.ber ? inside : outside) = mid;
            }
            return inside;
        };
        r.left_ps = edge(-1);
        r.right_ps = edge(+1);
        r.hmargin_ui = (r.right_ps - r.left_ps) / ui;
        return r;
    }

    static constexpr double grid_ps = 0.5;
    StatSettings settings_;
    CursorSource source_;
    mutable std::map<long, std::shared_ptr<Levels>> cache_;
    double sigma_ = 0;
    std::vector<std::pair<double, double>> jitter_;
};

}  // namespace sim
