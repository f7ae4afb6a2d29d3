// ============================================================================
// dibit.hpp  even and odd bit responses fitted to a PRBS record
// ============================================================================
#pragma once

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace dibit {

constexpr int prbs_period = 127;

// ---------------------------------------------------------------------------
// Sent pattern
// ---------------------------------------------------------------------------

// Bits beyond the record are taken from the PRBS7 period, which is checked
// against every bit that the record holds twice.
class Pattern {
public:
    explicit Pattern(std::vector<int> bits) : bits_(std::move(bits)) {
        if (bits_.empty()) throw std::invalid_argument("pattern: no bits");
        for (int b : bits_)
            if (b != 0 && b != 1) throw std::invalid_argument("pattern: bit other than 0 or 1");
        periodic_ = bits_.size() >= static_cast<size_t>(prbs_period);
        for (size_t n = prbs_period; periodic_ && n < bits_.size(); ++n)
            periodic_ = bits_[n] == bits_[n - prbs_period];
    }

    long size() const { return static_cast<long>(bits_.size()); }

    int bit(long n) const {
        if (n >= 0 && n < size()) return bits_[n];
        if (!periodic_) throw std::out_of_range("pattern: bit " + std::to_string(n) + " outside a non-periodic record");
        long k = ((n % prbs_period) + prbs_period) % prbs_period;
        return bits_[k];
    }

    int symbol(long n) const { return 2 * bit(n) - 1; }

private:
    std::vector<int> bits_;
    bool periodic_ = false;
};

inline int parity(long n) { return static_cast<int>(((n % 2) + 2) % 2); }
inline long floor_div(long a, long b) { return a / b - ((a % b != 0) && ((a < 0) != (b < 0))); }
inline long ceil_div(long a, long b) { return -floor_div(-a, b); }

// ---------------------------------------------------------------------------
// Responses
// ---------------------------------------------------------------------------

// pulse[p](tau) is the response at the slicer input to a +1 symbol (bit 1) on
// a bit of parity p, tau measured from the start of that bit at the
// transmitter, so the channel and front-end delay is part of tau. A -1 symbol
// gives the negative. The di-bit responses of "Half-Rate Decision-Feedback
// Equalization Di-Bit Response Analysis and Evaluation" (section 3) are the
// sum and difference of an even and the next odd response.
struct Responses {
    double ui_ps = 500;
    double step_ps = 5;
    double first_ps = 0;                       // tau of the first grid point
    std::array<std::vector<double>, 2> pulse;  // V, even and odd bits
    std::vector<double> offset;                // V, on the phase grid of one 2-UI period
    double fit_rms = 0;                        // V
    double fit_max = 0;                        // V
    double explained = 0;                      // fraction of the record's variance

    double last_ps() const { return first_ps + step_ps * (pulse[0].size() - 1); }

    // Linear between grid points, zero outside the fitted span.
    double at(int bit_parity, double tau) const {
        const auto& p = pulse.at(bit_parity);
        double x = (tau - first_ps) / step_ps;
        if (x < 0 || x > p.size() - 1) return 0;
        size_t i = std::min(static_cast<size_t>(x), p.size() - 2);
        double f = x - i;
        return p[i] + f * (p[i + 1] - p[i]);
    }

    // Offset at a time (t - delay) taken modulo two UI.
    double offset_at(double phase_ps) const {
        double period = 2 * ui_ps;
        double x = std::fmod(phase_ps, period);
        if (x < 0) x += period;
        x /= step_ps;
        size_t count = offset.size();
        size_t i = static_cast<size_t>(x) % count;
        double f = x - std::floor(x);
        return offset[i] + f * (offset[(i + 1) % count] - offset[i]);
    }

    // di-bit responses to A = (1, -1) and B = (1, 1)
    double symbol_a(double tau) const { return at(0, tau) - at(1, tau - ui_ps); }
    double symbol_b(double tau) const { return at(0, tau) + at(1, tau - ui_ps); }

    double peak_tau(int bit_parity) const {
        const auto& p = pulse.at(bit_parity);
        size_t i = std::max_element(p.begin(), p.end()) - p.begin();
        return first_ps + step_ps * i;
    }
};

// ---------------------------------------------------------------------------
// Cursors at one sampling instant
// ---------------------------------------------------------------------------

// The sampled bit n has parity bit_parity and is sampled tau after its start.
// Bit n - m then contributes its own parity's response at tau + m UI.
struct Cursors {
    double main = 0;        // bit n
    double h1 = 0;          // bit n - 1
    double precursor = 0;   // bit n + 1
    double residual = 0;    // sum of |h| over every bit except n and n - 1
};

inline Cursors cursors(const Responses& r, int bit_parity, double tau) {
    Cursors c;
    c.main = r.at(bit_parity, tau);
    c.h1 = r.at(1 - bit_parity, tau + r.ui_ps);
    c.precursor = r.at(1 - bit_parity, tau - r.ui_ps);
    long m_first = static_cast<long>(std::ceil((r.first_ps - tau) / r.ui_ps));
    long m_last = static_cast<long>(std::floor((r.last_ps() - tau) / r.ui_ps));
    for (long m = m_first; m <= m_last; ++m)
        if (m != 0 && m != 1) c.residual += std::fabs(r.at(parity(bit_parity + m), tau + m * r.ui_ps));
    return c;
}

// Slicer input when bit n is sampled tau after its start.
inline double sample(const Responses& r, const Pattern& bits, long n, double tau) {
    double v = r.offset_at(parity(n) * r.ui_ps + tau);
    long m_first = static_cast<long>(std::ceil((r.first_ps - tau) / r.ui_ps));
    long m_last = static_cast<long>(std::floor((r.last_ps() - tau) / r.ui_ps));
    for (long m = m_first; m <= m_last; ++m) v += bits.symbol(n - m) * r.at(parity(n - m), tau + m * r.ui_ps);
    return v;
}

// ---------------------------------------------------------------------------
// Eye conditioned on the previous bit
// ---------------------------------------------------------------------------

// Opening = lowest one minus highest zero, for each value of the previous bit,
// over the bits of one parity in [first, first + count).
struct Eye {
    double after_one = 0;
    double after_zero = 0;
    double height() const { return std::min(after_one, after_zero); }
};

inline Eye conditioned_eye(const Responses& r, const Pattern& bits, int bit_parity, double tau, long first,
                           long count) {
    const double inf = std::numeric_limits<double>::infinity();
    double lowest_one[2] = {inf, inf}, highest_zero[2] = {-inf, -inf};
    for (long n = first; n < first + count; ++n) {
        if (parity(n) != bit_parity) continue;
        double v = sample(r, bits, n, tau);
        int previous = bits.bit(n - 1);
        if (bits.bit(n)) lowest_one[previous] = std::min(lowest_one[previous], v);
        else highest_zero[previous] = std::max(highest_zero[previous], v);
    }
    for (int p : {0, 1})
        if (!std::isfinite(lowest_one[p]) || !std::isfinite(highest_zero[p]))
            throw std::runtime_error("eye: the window lacks a bit pattern after a previous " + std::to_string(p));
    return {lowest_one[1] - highest_zero[1], lowest_one[0] - highest_zero[0]};
}

// ---------------------------------------------------------------------------
// Least squares
// ---------------------------------------------------------------------------

// Householder QR solution of min |A x - y|, A row-major rows x cols
inline std::vector<double> least_squares(std::vector<double> a, size_t rows, size_t cols, std::vector<double> y) {
    if (rows < cols || a.size() != rows * cols || y.size() != rows)
        throw std::invalid_argument("least squares: bad dimensions");
    auto A = [&](size_t i, size_t j) -> double& { return a[i * cols + j]; };
    double largest = 0;
    for (size_t j = 0; j < cols; ++j) {
        double norm = 0;
        for (size_t i = j; i < rows; ++i) norm += A(i, j) * A(i, j);
        norm = std::sqrt(norm);
        largest = std::max(largest, norm);
        if (norm <= 1e-9 * largest) throw std::runtime_error("least squares: columns are dependent");
        double alpha = A(j, j) > 0 ? -norm : norm;
        std::vector<double> v(rows - j);
        for (size_t i = j; i < rows; ++i) v[i - j] = A(i, j);
        v[0] -= alpha;
        double vv = 0;
        for (double x : v) vv += x * x;
        for (size_t k = j; k < cols; ++k) {
            double dot = 0;
            for (size_t i = j; i < rows; ++i) dot += v[i - j] * A(i, k);
            for (size_t i = j; i < rows; ++i) A(i, k) -= 2 * dot / vv * v[i - j];
        }
        double dot = 0;
        for (size_t i = j; i < rows; ++i) dot += v[i - j] * y[i];
        for (size_t i = j; i < rows; ++i) y[i] -= 2 * dot / vv * v[i - j];
    }
    std::vector<double> x(cols);
    for (size_t j = cols; j-- > 0;) {
        double s = y[j];
        for (size_t k = j + 1; k < cols; ++k) s -= A(j, k) * x[k];
        x[j] = s / A(j, j);
    }
    return x;
}

// ---------------------------------------------------------------------------
// Extraction
// ---------------------------------------------------------------------------

struct Settings {
    double step_ps = 5;          // grid of tau and of the phase
    double pre_ui = 3;           // span before the peak
    double post_ui = 16;         // span after the peak
    double search_ps = 20000;    // latest peak looked for
    double min_explained = 0.8;  // share of the variance the bits must explain
};

// The record is the slicer input (V) against time (ps), and bit n leaves the
// transmitter at delay_ps + n ui_ps. Samples taken at one phase of the 2-UI
// period are a linear function of the bits around them (section 3 of the
// paper above), so each phase is one least-squares fit with an offset and one
// coefficient a bit in the span, that bit's parity's response.
inline Responses extract(const std::vector<double>& time_ps, const std::vector<double>& vin, const Pattern& bits,
                         double delay_ps, double ui_ps, const Settings& settings = {}) {
    if (time_ps.size() != vin.size() || time_ps.size() < 2) throw std::invalid_argument("extract: bad record");
    if (!(ui_ps > 0) || !(settings.step_ps > 0)) throw std::invalid_argument("extract: bad time step");
    double per_ui = ui_ps / settings.step_ps;
    if (std::fabs(per_ui - std::round(per_ui)) > 1e-9)
        throw std::invalid_argument("extract: the UI is not a whole number of grid steps");
    const long steps_per_ui = std::lround(per_ui);
    const double t_first = time_ps.front(), t_last = time_ps.back();
    const long count = bits.size();
    auto value = [&](double t) {
        size_t hi = std::lower_bound(time_ps.begin(), time_ps.end(), t) - time_ps.begin();
        if (hi == 0) return vin.front();
        if (hi >= time_ps.size()) return vin.back();
        double span = time_ps[hi] - time_ps[hi - 1];
        return span > 0 ? vin[hi - 1] + (vin[hi] - vin[hi - 1]) * (t - time_ps[hi - 1]) / span : vin[hi];
    };

    // peak of the bit response by correlation with the bits
    double mean = 0;
    for (double v : vin) mean += v;
    mean /= vin.size();
    double search = std::min(settings.search_ps, 0.5 * (t_last - delay_ps));
    double best = -std::numeric_limits<double>::infinity(), peak = 0;
    for (long i = 0; i * settings.step_ps <= search; ++i) {
        double tau = i * settings.step_ps;
        double sum = 0;
        long used = 0;
        for (long n = 0; n < count; ++n) {
            double t = delay_ps + n * ui_ps + tau;
            if (t < t_first || t > t_last) continue;
            sum += bits.symbol(n) * (value(t) - mean);
            ++used;
        }
        if (used > 0 && sum / used > best) best = sum / used, peak = tau;
    }
    if (!(best > 0)) throw std::runtime_error("extract: no positive response to the bits in the record");

    // grid of tau
    Responses r;
    r.ui_ps = ui_ps;
    r.step_ps = settings.step_ps;
    long first_index = static_cast<long>(std::floor((peak - settings.pre_ui * ui_ps) / settings.step_ps));
    long points = static_cast<long>(std::ceil((settings.pre_ui + settings.post_ui) * per_ui)) + 1;
    r.first_ps = first_index * settings.step_ps;
    r.pulse[0].assign(points, std::numeric_limits<double>::quiet_NaN());
    r.pulse[1].assign(points, std::numeric_limits<double>::quiet_NaN());
    r.offset.assign(2 * steps_per_ui, 0);

    // one fit a phase
    double squares = 0, total = 0, total_sum = 0, worst = 0;
    long samples = 0;
    for (long phase_index = 0; phase_index < 2 * steps_per_ui; ++phase_index) {
        // bits n = 2k - m lie at tau = phase + m UI, inside the grid
        long m_first = ceil_div(first_index - phase_index, steps_per_ui);
        long m_last = floor_div(first_index + points - 1 - phase_index, steps_per_ui);
        size_t columns = 1 + (m_last - m_first + 1);

        std::vector<double> a, y;
        for (long k = ceil_div(m_last, 2); 2 * k - m_first <= count - 1; ++k) {
            double t = delay_ps + phase_index * settings.step_ps + 2 * k * ui_ps;
            if (t < t_first || t > t_last) continue;
            a.push_back(1);
            for (long m = m_first; m <= m_last; ++m) a.push_back(bits.symbol(2 * k - m));
            y.push_back(value(t));
        }
        size_t rows = y.size();
        if (rows < 2 * columns)
            throw std::runtime_error("extract: record too short, " + std::to_string(rows) + " samples for " +
                                     std::to_string(columns) + " unknowns at one phase");
        auto x = least_squares(a, rows, columns, y);

        r.offset[phase_index] = x[0];
        for (long m = m_first; m <= m_last; ++m)
            r.pulse[parity(m)][phase_index + m * steps_per_ui - first_index] = x[1 + m - m_first];
        for (size_t i = 0; i < rows; ++i) {
            double fit = 0;
            for (size_t j = 0; j < columns; ++j) fit += a[i * columns + j] * x[j];
            double error = y[i] - fit;
            squares += error * error;
            worst = std::max(worst, std::fabs(error));
            total += y[i] * y[i];
            total_sum += y[i];
            ++samples;
        }
    }
    for (const auto& p : r.pulse)
        for (double v : p)
            if (std::isnan(v)) throw std::logic_error("extract: grid point left unfitted");

    double variance = total / samples - (total_sum / samples) * (total_sum / samples);
    r.fit_rms = std::sqrt(squares / samples);
    r.fit_max = worst;
    r.explained = variance > 0 ? 1 - r.fit_rms * r.fit_rms / variance : 0;
    if (r.explained < settings.min_explained)
        throw std::runtime_error("extract: the bits explain " + std::to_string(r.explained) +
                                 " of the record's variance, so record and bits do not match");
    return r;
}

}  // namespace dibit
