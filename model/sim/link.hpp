// ============================================================================
// link.hpp  transmitter, slicer input, slicers and speculative muxes
// ============================================================================
#pragma once

#include <array>
#include <cmath>
#include <cstdint>
#include <deque>
#include <limits>
#include <random>
#include <stdexcept>
#include <vector>

#include "../pi_code.hpp"
#include "blocks.hpp"

namespace sim {

enum class Pattern { prbs7, idle, ones, zeros };
enum class EdgeForce { none, early, late };

struct Knobs {
    double ppm = 0;    // transmitter bit period offset, positive is slower
    double dcd = 0;    // even bits last (1 + dcd) UI, odd bits (1 - dcd) UI
    uint64_t seed = 1;
    std::array<double, slicers> extra_offset_mv{};
    std::array<int, slicers> null_code{-1, -1, -1, -1, -1, -1, -1, -1};
    double h1_mv = std::numeric_limits<double>::quiet_NaN();
    Pattern pattern = Pattern::prbs7;
    double amplitude = 1;
    EdgeForce edge_force = EdgeForce::none;
    double noise_scale = 1;
    double jitter_rms_ps = std::numeric_limits<double>::quiet_NaN();
};

// Controls that the logic drives into the macro.
struct Controls {
    pi_code::Controls data, edge;
    std::array<int, slicers> code{32, 32, 32, 32, 32, 32, 32, 32};
    bool cal_short = false, force_en = false, force_val = false;
};

// One 250 MHz word in the macro's order, d0 e0 .. d7 e7.
struct Word {
    std::array<int, 8> data{}, edge{};
    uint8_t q_data_even() const { return pack(data, 0); }
    uint8_t q_data_odd() const { return pack(data, 1); }
    uint8_t q_edge_even() const { return pack(edge, 0); }
    uint8_t q_edge_odd() const { return pack(edge, 1); }

    static uint8_t pack(const std::array<int, 8>& bits, int parity) {
        uint8_t value = 0;
        for (int k = 0; k < 4; ++k) value |= static_cast<uint8_t>((bits[2 * k + parity] & 1) << k);
        return value;
    }
};

// ---------------------------------------------------------------------------
// Interpolator code from cell controls and signs
// ---------------------------------------------------------------------------

// The output phase follows the cell count on Q and the quadrant's signs; a
// sign of a phasor that carries no cell has no effect, so the middle setting
// of a quadrant step decodes to one of its two ends.
inline int decode_code(const pi_code::Controls& c) {
    int on_q = pi_code::cells_on_q(c);
    int code = 0;
    if (!c.sign_i && !c.sign_q) code = on_q;
    else if (c.sign_i && !c.sign_q) code = 32 - on_q;
    else if (c.sign_i && c.sign_q) code = 32 + on_q;
    else code = 64 - on_q;
    return pi_code::wrap(code);
}

// Unwrapped code: follows the wrapped code by its shortest step.
struct Turns {
    long unwrapped = 0;
    bool started = false;
    void follow(int code) {
        if (!started) {
            unwrapped = code;
            started = true;
            return;
        }
        int step = pi_code::wrap(code - static_cast<int>(pi_code::wrap(static_cast<int>(unwrapped % 64))));
        if (step >= 32) step -= 64;
        unwrapped += step;
    }
    int code() const { return pi_code::wrap(static_cast<int>(((unwrapped % 64) + 64) % 64)); }
    long turns() const { return (unwrapped - code()) / 64; }
};

// ---------------------------------------------------------------------------
// Transmitter and slicer input
// ---------------------------------------------------------------------------

class Transmitter {
public:
    Transmitter(const Blocks& blocks, const Knobs& knobs) : blocks_(blocks) { configure(knobs); }

    // Bits of width w take the step response s(tau) - s(tau - w), where s is
    // the sum of the fitted bit response over every earlier UI, so ppm and
    // duty-cycle distortion reshape the response instead of shifting it.
    void configure(const Knobs& knobs) {
        const auto& r = blocks_.responses;
        bool restart = bits_.empty() || knobs.seed != knobs_.seed;
        knobs_ = knobs;
        if (!(std::fabs(knobs.dcd) < 0.4)) throw std::invalid_argument("dcd outside +-0.4");
        if (!(std::fabs(knobs.ppm) <= 1e4)) throw std::invalid_argument("ppm outside +-10000");
        ui_tx_ = r.ui_ps * (1 + knobs.ppm * 1e-6);
        width_[0] = ui_tx_ * (1 + knobs.dcd);
        width_[1] = ui_tx_ * (1 - knobs.dcd);
        step_ = r.step_ps;
        first_ = r.first_ps;
        long per_ui = std::lround(r.ui_ps / r.step_ps);
        size_t points = r.pulse[0].size() + 2 * per_ui;
        for (int p : {0, 1}) {
            std::vector<double> s(points, 0);
            for (size_t i = 0; i < points; ++i) {
                double own = i < r.pulse[p].size() ? r.pulse[p][i] : 0;
                s[i] = own + (i >= static_cast<size_t>(per_ui) ? s[i - per_ui] : 0);
            }
            auto s_at = [&](double tau) {
                double x = (tau - first_) / step_;
                if (x < 0) return 0.0;
                size_t i = static_cast<size_t>(x);
                if (i + 1 >= s.size()) return s.back();
                double f = x - i;
                return s[i] + f * (s[i + 1] - s[i]);
            };
            pulse_[p].assign(points, 0);
            for (size_t i = 0; i < points; ++i) {
                double tau = first_ + i * step_;
                pulse_[p][i] = knobs.amplitude * (s_at(tau) - s_at(tau - width_[p]));
            }
        }

        // h1 override: a triangle one UI each side of peak + 1 UI
        if (std::isfinite(knobs.h1_mv))
            for (int p : {0, 1}) {
                size_t peak = 0;
                for (size_t i = 0; i < pulse_[p].size(); ++i)
                    if (pulse_[p][i] > pulse_[p][peak]) peak = i;
                size_t at = peak + per_ui;
                if (at >= pulse_[p].size()) throw std::runtime_error("h1 override: response too short");
                double delta = knobs.h1_mv / 1e3 - pulse_[p][at];
                for (long k = -per_ui; k <= per_ui; ++k) {
                    long i = static_cast<long>(at) + k;
                    if (i >= 0 && i < static_cast<long>(pulse_[p].size()))
                        pulse_[p][i] += delta * (1.0 - std::fabs(static_cast<double>(k)) / per_ui);
                }
            }
        span_ = first_ + (points - 1) * step_;

        // a new seed restarts the pattern, other changes keep it running
        if (restart) {
            bits_.clear();
            state_ = static_cast<unsigned>(knobs.seed % 127) + 1;
        }
    }

    // Pattern and forces change without restarting the sequence.
    void set_pattern_only(const Knobs& knobs) { knobs_ = knobs; }

    double ui_ps() const { return ui_tx_; }
    double width(int parity) const { return width_[parity]; }
    const std::vector<double>& pulse(int parity) const { return pulse_[parity]; }
    double first_ps() const { return first_; }
    double step_ps() const { return step_; }

    // x^7 + x^6 + 1 as txgen, the feedback bit is the one sent
    int bit(long n) {
        if (n < 0) return 0;
        while (static_cast<long>(bits_.size()) <= n) {
            unsigned feedback = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
            state_ = ((state_ << 1) | feedback) & 0x7fu;
            bits_.push_back(static_cast<uint8_t>(feedback));
        }
        return bits_[n];
    }

    double symbol(long n) {
        switch (knobs_.pattern) {
        case Pattern::idle: return 0;
        case Pattern::ones: return 1;
        case Pattern::zeros: return -1;
        default: return n < 0 ? -1 : 2 * bit(n) - 1;
        }
    }

    int sent(long n) {
        switch (knobs_.pattern) {
        case Pattern::ones: return 1;
        case Pattern::zeros: return 0;
        case Pattern::idle: return 0;
        default: return bit(n);
        }
    }

    double start(long n) const {
        long pair = n >= 0 ? n / 2 : -((-n + 1) / 2);
        double t = blocks_.delay_ps + pair * 2 * ui_tx_;
        return (n - 2 * pair) ? t + width_[0] : t;
    }

    // Bit whose start is the last at or before t.
    long bit_at(double t) const {
        long n = static_cast<long>(std::floor((t - blocks_.delay_ps) / ui_tx_));
        while (start(n + 1) <= t) ++n;
        while (start(n) > t) --n;
        return n;
    }

    double response(int parity, double tau) const {
        double x = (tau - first_) / step_;
        if (x < 0) return 0;
        size_t i = static_cast<size_t>(x);
        if (i + 1 >= pulse_[parity].size()) return 0;
        double f = x - i;
        return pulse_[parity][i] + f * (pulse_[parity][i + 1] - pulse_[parity][i]);
    }

    // Noiseless slicer input at time t (ps).
    double vin(double t) {
        // An idle transmitter leaves the front end at rest, without the
        // settling that the fitted offset holds.
        if (knobs_.pattern == Pattern::idle) return 1e-3 * blocks_.ctle_offset_mv;
        double v = blocks_.responses.offset_at(t - blocks_.delay_ps);
        for (long n = bit_at(t - first_);; --n) {
            double tau = t - start(n);
            if (tau > span_) break;
            v += symbol(n) * response(static_cast<int>(n & 1), tau);
        }
        return v;
    }

private:
    const Blocks& blocks_;
    Knobs knobs_;
    double ui_tx_ = 500, step_ = 5, first_ = 0, span_ = 0;
    std::array<double, 2> width_{};
    std::array<std::vector<double>, 2> pulse_;
    std::vector<uint8_t> bits_;
    unsigned state_ = 0x7f;
};

// ---------------------------------------------------------------------------
// Sampling, slicers and muxes
// ---------------------------------------------------------------------------

// One sampling instant of the bit-by-bit record.
struct Sample {
    double t = 0;       // ps
    double v = 0;       // noiseless slicer input, V
    long bit = 0;       // transmitter bit whose response peak is nearest
    int decision = 0;   // mux output
};

class Link {
public:
    Link(const Blocks& blocks, const Knobs& knobs)
        : blocks_(blocks), knobs_(knobs), tx_(blocks, knobs), random_(knobs.seed * 2654435761u + 17) {
        peak_ = 0.5 * (blocks.responses.peak_tau(0) + blocks.responses.peak_tau(1));
    }

    void configure(const Knobs& knobs) {
        bool reshape = knobs.ppm != knobs_.ppm || knobs.dcd != knobs_.dcd || knobs.amplitude != knobs_.amplitude ||
                       !(knobs.h1_mv == knobs_.h1_mv || (std::isnan(knobs.h1_mv) && std::isnan(knobs_.h1_mv))) ||
                       knobs.seed != knobs_.seed;
        knobs_ = knobs;
        if (reshape) tx_.configure(knobs);
        else tx_.set_pattern_only(knobs);
    }

    const Knobs& knobs() const { return knobs_; }
    Transmitter& transmitter() { return tx_; }
    const Blocks& blocks() const { return blocks_; }

    double jitter_rms_ps() const {
        return std::isfinite(knobs_.jitter_rms_ps) ? knobs_.jitter_rms_ps : blocks_.noise.jitter_rms_ps;
    }

    // Threshold of slicer k at a code, offset and knobs included (mV).
    double threshold_mv(int k, int code) const {
        double offset = blocks_.offset_mv[k] + knobs_.extra_offset_mv[k];
        if (knobs_.null_code[k] >= 0) offset = -blocks_.threshold_mv[k][knobs_.null_code[k]];
        return blocks_.threshold_mv[k][code] + offset;
    }

    // Clock-pin time of a phase at an unwrapped code, plus the aperture.
    double instant(int phase, long unwrapped) const {
        const codes::Column* column[4] = {&blocks_.clocks.clk0, &blocks_.clocks.clk90, &blocks_.clocks.clk180,
                                          &blocks_.clocks.clk270};
        int code = pi_code::wrap(static_cast<int>(((unwrapped % 64) + 64) % 64));
        long turns = (unwrapped - code) / 64;
        return (*column[phase])[code] + turns * clock_period_ps + blocks_.aperture_ps;
    }

    // Samples one word: four clock periods from period 4 * index, with the
    // controls in force at its start. Returns the mux outputs in time order.
    Word sample_word(long index, const Controls& controls) {
        data_turns_.follow(decode_code(controls.data));
        if (!edge_turns_.started) {
            int edge = decode_code(controls.edge);
            long target = data_turns_.unwrapped + 16;
            long unwrapped = edge + 64 * static_cast<long>(std::floor((target - edge) / 64.0 + 0.5));
            edge_turns_.unwrapped = unwrapped;
            edge_turns_.started = true;
        } else {
            edge_turns_.follow(decode_code(controls.edge));
        }

        std::normal_distribution<double> gauss(0, 1);
        const double sigma_ctle = 1e-3 * knobs_.noise_scale * blocks_.noise.ctle_mv;
        const double sigma_slicer = 1e-3 * knobs_.noise_scale * blocks_.noise.slicer_mv;
        const double jitter = jitter_rms_ps();
        const double shorted = 1e-3 * blocks_.ctle_offset_mv;

        Word word;
        for (int period = 0; period < 4; ++period) {
            double base = (4 * index + period) * clock_period_ps;
            // slots: even data, even edge, odd data, odd edge
            for (int slot = 0; slot < 4; ++slot) {
                int phase = slot;  // clk0 clk90 clk180 clk270
                bool edge = slot % 2 == 1;
                long unwrapped = edge ? edge_turns_.unwrapped : data_turns_.unwrapped;
                double t = base + instant(phase, unwrapped) + jitter * gauss(random_);
                double v = controls.cal_short ? shorted : tx_.vin(t);
                double common = sigma_ctle * gauss(random_);
                int pair = edge ? 2 + slot / 2 : slot / 2;
                int plus = 2 * pair, minus = 2 * pair + 1;
                double mv = 1e3 * (v + common);
                int decide_p = mv + 1e3 * sigma_slicer * gauss(random_) > threshold_mv(plus, controls.code[plus]);
                int decide_m = mv + 1e3 * sigma_slicer * gauss(random_) > threshold_mv(minus, controls.code[minus]);

                // +h1 slicer after a 1: data muxes by the other path's last decision,
                // edge muxes by the data decision just before the edge
                int steer = last_data_;
                if (controls.force_en) steer = controls.force_val;
                int decision = steer ? decide_p : decide_m;

                Sample s;
                s.t = t;
                s.v = v;
                s.bit = tx_.bit_at(t - peak_ + 0.5 * tx_.ui_ps());
                s.decision = decision;
                int position = 2 * period + slot / 2;
                if (edge) {
                    word.edge[position] = decision;
                    edge_samples_[position] = s;
                } else {
                    word.data[position] = decision;
                    data_samples_[position] = s;
                    last_data_ = decision;
                    record(slot / 2, s);
                }
            }
        }
        return word;
    }

    // Conditioned noiseless eye of the samples recorded since the last clear:
    // [path][previous bit] lowest one and highest zero, V.
    struct Extremes {
        double lowest_one[2][2], highest_zero[2][2];
        long count[2] = {0, 0};
    };
    void clear_eye() {
        for (int p = 0; p < 2; ++p)
            for (int b = 0; b < 2; ++b) {
                eye_.lowest_one[p][b] = std::numeric_limits<double>::infinity();
                eye_.highest_zero[p][b] = -std::numeric_limits<double>::infinity();
            }
        eye_.count[0] = eye_.count[1] = 0;
    }
    const Extremes& extremes() const { return eye_; }
    double eye_mv(int path) const {
        double h = std::numeric_limits<double>::infinity();
        for (int b = 0; b < 2; ++b) h = std::min(h, eye_.lowest_one[path][b] - eye_.highest_zero[path][b]);
        return 1e3 * h;
    }

    // Samples whose decision differs from the bit sent, data slots only.
    long bit_errors() const { return errors_; }
    long bits_compared() const { return compared_; }

    // Samples of the last word, in time order.
    const std::array<Sample, 8>& data_samples() const { return data_samples_; }
    const std::array<Sample, 8>& edge_samples() const { return edge_samples_; }

    long data_unwrapped() const { return data_turns_.unwrapped; }
    long edge_unwrapped() const { return edge_turns_.unwrapped; }

private:
    void record(int path, const Sample& s) {
        if (knobs_.pattern == Pattern::prbs7 && s.bit >= 1) {
            int one = tx_.sent(s.bit), previous = tx_.sent(s.bit - 1);
            if (one) eye_.lowest_one[path][previous] = std::min(eye_.lowest_one[path][previous], s.v);
            else eye_.highest_zero[path][previous] = std::max(eye_.highest_zero[path][previous], s.v);
            ++eye_.count[path];
            errors_ += s.decision != one;
            ++compared_;
        }
    }

    const Blocks& blocks_;
    Knobs knobs_;
    Transmitter tx_;
    std::mt19937_64 random_;
    double peak_ = 0;
    Turns data_turns_, edge_turns_;
    int last_data_ = 0;
    std::array<Sample, 8> edge_samples_{};
    std::array<Sample, 8> data_samples_{};
    Extremes eye_{};
    long errors_ = 0, compared_ = 0;
};

}  // namespace sim
