// ============================================================================
// channel_check.cpp  channel loss and pulse response against its S21
// ============================================================================
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------
constexpr double target_sdd21_db    = -14.0;
constexpr double sdd21_tolerance_db = 0.3;
constexpr double f_reference        = 1e9;
constexpr double ui                 = 500e-12;

// The 1 ps transient and the 5 MHz sum to 20 GHz agree to better than 0.1 %
// of the peak on this channel, and still do with a 5 ps step or the sum cut
// at 10 GHz. A wrong sign, scale or element, or a shift of 5 ps, shows as
// more than the bound.
constexpr double pulse_bound = 0.01;

struct Sweep {
    std::vector<double> frequency;
    std::vector<complex> s21;
};

// ---------------------------------------------------------------------------
// AC sweep
// ---------------------------------------------------------------------------
Sweep read_sweep(const std::string& path) {
    auto table = wave::read(path, "frequency");
    if (table.names != std::vector<std::string>{"frequency", "s21_re", "s21_im"})
        throw std::runtime_error(path + ": header is not 'frequency s21_re s21_im'");

    Sweep sweep;
    sweep.frequency = table["frequency"];
    for (size_t k = 0; k < table.rows(); ++k) sweep.s21.emplace_back(table["s21_re"][k], table["s21_im"][k]);

    // uniform grid from DC
    size_t count = sweep.frequency.size();
    if (count < 3) throw std::runtime_error(path + ": fewer than three points");
    if (sweep.frequency[0] != 0) throw std::runtime_error(path + ": sweep does not start at DC");
    double step = sweep.frequency[1];
    if (!(step > 0)) throw std::runtime_error(path + ": frequency does not rise");
    for (size_t k = 1; k < count; ++k)
        if (std::fabs(sweep.frequency[k] - k * step) > 1e-6 * step)
            throw std::runtime_error(path + ": frequency grid is not uniform");
    if (sweep.frequency.back() < 2 * f_reference) throw std::runtime_error(path + ": sweep ends below 2 GHz");
    return sweep;
}

complex s21_at(const Sweep& sweep, double f) {
    double step = sweep.frequency[1];
    size_t k = static_cast<size_t>(f / step);
    if (k + 1 >= sweep.frequency.size()) throw std::runtime_error("frequency outside the sweep");
    double fraction = (f - sweep.frequency[k]) / step;
    return sweep.s21[k] + fraction * (sweep.s21[k + 1] - sweep.s21[k]);
}

// ---------------------------------------------------------------------------
// Spectrum of the source
// ---------------------------------------------------------------------------
// Exact transform of a piecewise-linear record, one segment at a time:
// h e^(-jw t0) [v0 phi1(z) + (v1 - v0) phi2(z)] with z = -jwh.
complex segment_transform(double t0, double h, double v0, double v1, double w) {
    complex z(0, -w * h);
    complex phi1, phi2;
    if (std::abs(z) < 1e-3) {
        phi1 = 1.0 + z / 2.0 + z * z / 6.0;
        phi2 = 0.5 + z / 6.0 + z * z / 24.0;
    } else {
        complex e = std::exp(z);
        phi1 = (e - 1.0) / z;
        phi2 = (e - 1.0 - z) / (z * z);
    }
    return h * std::exp(complex(0, -w * t0)) * (v0 * phi1 + (v1 - v0) * phi2);
}

std::vector<complex> source_spectrum(const std::vector<double>& time, const std::vector<double>& v,
                                     const std::vector<double>& frequency) {
    double level = 0;
    for (double x : v) level = std::max(level, std::fabs(x));
    if (level == 0) throw std::runtime_error("source record is flat");
    if (std::fabs(v.front()) > 1e-6 * level || std::fabs(v.back()) > 1e-6 * level)
        throw std::runtime_error("source pulse does not start and end at zero");

    std::vector<complex> result(frequency.size(), 0.0);
    for (size_t i = 1; i < time.size(); ++i) {
        if (v[i - 1] == 0 && v[i] == 0) continue;
        double h = time[i] - time[i - 1];
        if (h <= 0) continue;
        for (size_t k = 0; k < frequency.size(); ++k)
            result[k] += segment_transform(time[i - 1], h, v[i - 1], v[i], 2 * pi * frequency[k]);
    }
    return result;
}

// ---------------------------------------------------------------------------
// Pulse response from the sweep
// ---------------------------------------------------------------------------
// Inverse transform of S21/2 times the source spectrum: the load sees half
// the open-circuit source through a matched channel. The sum runs over the
// one-sided grid, with half weight at both ends.
std::vector<double> predicted_response(const Sweep& sweep, const std::vector<complex>& source,
                                       const std::vector<double>& time) {
    size_t count = sweep.frequency.size();
    double step = sweep.frequency[1];
    std::vector<complex> product(count);
    for (size_t k = 0; k < count; ++k) {
        double weight = (k == 0 || k + 1 == count) ? 0.5 : 1.0;
        product[k] = weight * 0.5 * sweep.s21[k] * source[k];
    }

    std::vector<double> result(time.size());
    for (size_t i = 0; i < time.size(); ++i) {
        complex rotation = std::exp(complex(0, 2 * pi * step * time[i]));
        complex phase = 1.0, sum = 0.0;
        for (size_t k = 0; k < count; ++k) {
            sum += product[k] * phase;
            phase *= rotation;
        }
        result[i] = 2 * step * sum.real();
    }
    return result;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: channel_check AC.dat PULSE.dat\n");
        return 2;
    }
    try {
        Sweep sweep = read_sweep(argv[1]);
        wave::Table pulse = wave::read(argv[2]);
        const auto& time = pulse["time"];
        const auto& vsource = pulse["vsource"];
        const auto& vout = pulse["vout"];

        // loss at 1 GHz
        double sdd21_db = 20 * std::log10(std::abs(s21_at(sweep, f_reference)));

        // source pulse
        auto source_crossings = wave::crossings(time, vsource, 0.5 * *std::max_element(vsource.begin(), vsource.end()),
                                                wave::Edge::either);
        if (source_crossings.size() != 2) throw std::runtime_error("source is not one pulse");
        double source_centre = (source_crossings[0] + source_crossings[1]) / 2;

        // simulated pulse
        size_t peak_index = std::max_element(vout.begin(), vout.end()) - vout.begin();
        double peak = vout[peak_index], peak_time = time[peak_index];
        if (!(peak > 0)) throw std::runtime_error("no positive pulse at the output");
        double h1 = wave::at(time, vout, peak_time + ui);
        double precursor = wave::at(time, vout, peak_time - ui);

        // against the sweep
        auto source = source_spectrum(time, vsource, sweep.frequency);
        auto predicted = predicted_response(sweep, source, time);
        double worst = 0, worst_time = 0;
        for (size_t i = 0; i < time.size(); ++i) {
            double difference = std::fabs(vout[i] - predicted[i]);
            if (difference > worst) {
                worst = difference;
                worst_time = time[i];
            }
        }
        double mismatch = worst / peak;

        std::printf("sdd21_1ghz_db = %.3f\n", sdd21_db);
        std::printf("pulse_mismatch_pct = %.3f\n", 100 * mismatch);
        std::printf("pulse_mismatch_time_ps = %.1f\n", worst_time * 1e12);
        std::printf("pulse_peak_mv = %.2f\n", peak * 1e3);
        std::printf("pulse_delay_ps = %.1f\n", (peak_time - source_centre) * 1e12);
        std::printf("pulse_h1_mv = %.2f\n", h1 * 1e3);
        std::printf("pulse_precursor_mv = %.2f\n", precursor * 1e3);

        bool pass = true;
        if (std::fabs(sdd21_db - target_sdd21_db) > sdd21_tolerance_db) {
            std::fprintf(stderr, "channel_check: SDD21 at 1 GHz is %.3f dB, not %.1f +- %.1f dB\n", sdd21_db,
                         target_sdd21_db, sdd21_tolerance_db);
            pass = false;
        }
        if (mismatch > pulse_bound) {
            std::fprintf(stderr, "channel_check: pulse differs from the sweep by %.2f %% of its peak (bound %.1f %%)\n",
                         100 * mismatch, 100 * pulse_bound);
            pass = false;
        }
        return pass ? 0 : 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "channel_check: %s\n", error.what());
        return 2;
    }
}
