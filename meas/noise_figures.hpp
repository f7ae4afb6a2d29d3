// ============================================================================
// noise_figures.hpp  integrated noise and the slicer band from .noise densities
// ============================================================================
#pragma once

#include "wave.hpp"

#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

namespace noise_figures {

// rms of a density in V/sqrt(Hz) over [from, to], trapezoids on the squared
// density with the end points interpolated
inline double rms(const std::vector<double>& frequency, const std::vector<double>& density, double from, double to) {
    if (frequency.size() != density.size() || frequency.size() < 2) throw std::runtime_error("rms: bad vectors");
    if (!(to > from) || from < frequency.front() || to > frequency.back())
        throw std::runtime_error("rms: band " + std::to_string(from) + " to " + std::to_string(to) +
                                 " Hz lies outside the sweep");
    for (size_t i = 0; i < density.size(); ++i) {
        if (!std::isfinite(density[i]) || density[i] < 0) throw std::runtime_error("rms: density is not a number");
        if (i > 0 && !(frequency[i] > frequency[i - 1])) throw std::runtime_error("rms: frequency does not rise");
    }
    auto squared = [&](double f) {
        double d = wave::at(frequency, density, f);
        return d * d;
    };
    double sum = 0, f_last = from, s_last = squared(from);
    for (size_t i = 0; i < frequency.size(); ++i) {
        if (frequency[i] <= from || frequency[i] >= to) continue;
        double s = density[i] * density[i];
        sum += 0.5 * (s_last + s) * (frequency[i] - f_last);
        f_last = frequency[i];
        s_last = s;
    }
    sum += 0.5 * (s_last + squared(to)) * (to - f_last);
    return std::sqrt(sum);
}

// The slicer integrates for about twice its aperture delay, since the
// sampling instant lies near the middle of a window that opens at the clock
// edge, and an integration of length T has a noise bandwidth of 1/(2 T).
inline double slicer_band_hz(double aperture_ps) {
    if (!(aperture_ps > 1 && aperture_ps < 500)) throw std::runtime_error("aperture outside 1 to 500 ps");
    double integration_s = 2 * aperture_ps * 1e-12;
    return 1 / (2 * integration_s);
}

}  // namespace noise_figures
