// ============================================================================
// lane.hpp  lane record alignment, figures and clock tables
// ============================================================================
#pragma once

#include "wave.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace lane {

// ---------------------------------------------------------------- constants
constexpr int    compared_bits   = 127;
constexpr double max_latency_ui  = 64;
constexpr double edge_band_v     = 0.010;
constexpr int    min_edge_bits   = 32;
constexpr double clock_period_ps = 1000;
constexpr int    codes           = 64;
constexpr double max_step_ps     = 250;

// A wrong latency mismatches at least 27 of any 64 consecutive PRBS7 bits, so
// 6 allowed at the chosen latency and more than 16 at every other keep the
// choice unambiguous with a few settling errors in the preamble.
constexpr int align_bits   = 64;
constexpr int align_clean  = 6;
constexpr int align_margin = 16;

// phases in clock order, written to files as clk0 clk180 clk90 clk270
const std::array<std::string, 4> phases    = {"clk0", "clk90", "clk180", "clk270"};
const std::array<int, 4>         file_order = {0, 2, 1, 3};

// ---------------------------------------------------------------- inputs
inline double need(const std::map<std::string, double>& values, const std::string& key, const std::string& path) {
    auto it = values.find(key);
    if (it == values.end()) throw std::runtime_error(path + ": '" + key + "' missing");
    return it->second;
}

inline int whole(double value, const std::string& what) {
    if (!(value >= 0) || value > 1e9 || value != std::floor(value))
        throw std::runtime_error(what + " is not a whole number");
    return static_cast<int>(value);
}

inline double number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(what + ": bad number '" + text + "'");
    return value;
}

struct Transmit {
    double ui_ps = 0;
    double delay_ps = 0;
    int bits = 0;
    int preamble = 0;
};

inline Transmit read_transmit(const std::string& path) {
    auto values = wave::read_values(path);
    Transmit tx;
    tx.ui_ps = need(values, "ui_ps", path);
    tx.delay_ps = need(values, "delay_ps", path);
    tx.bits = whole(need(values, "bits", path), path + ": bits");
    tx.preamble = whole(need(values, "preamble", path), path + ": preamble");
    if (!(tx.ui_ps > 0)) throw std::runtime_error(path + ": ui_ps must be positive");
    return tx;
}

inline std::vector<int> read_bits(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::string text, line;
    int lines = 0;
    while (std::getline(in, line)) {
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos) continue;
        auto last = line.find_last_not_of(" \t\r");
        text = line.substr(first, last - first + 1);
        ++lines;
    }
    if (lines != 1) throw std::runtime_error(path + ": expected one line of bits, found " + std::to_string(lines));
    std::vector<int> bits;
    for (char c : text) {
        if (c != '0' && c != '1') throw std::runtime_error(path + ": '" + std::string(1, c) + "' is not a bit");
        bits.push_back(c - '0');
    }
    return bits;
}

// --name value pairs, each wanted name exactly once
inline std::map<std::string, std::string> parse_options(int argc, char** argv, const std::vector<std::string>& wanted) {
    std::map<std::string, std::string> options;
    for (int i = 1; i < argc; i += 2) {
        std::string name = argv[i];
        if (std::find(wanted.begin(), wanted.end(), name) == wanted.end())
            throw std::runtime_error("unknown argument '" + name + "'");
        if (i + 1 >= argc) throw std::runtime_error(name + " needs a value");
        if (options.count(name)) throw std::runtime_error(name + " given twice");
        options[name] = argv[i + 1];
    }
    for (const auto& name : wanted)
        if (!options.count(name)) throw std::runtime_error(name + " missing");
    return options;
}

// ---------------------------------------------------------------- phase arithmetic
inline double wrap(double x, double period) {
    double r = std::fmod(x, period);
    if (r < 0) r += period;
    if (r >= period) r -= period;
    return r;
}

inline double wrap_signed(double x, double period) { return wrap(x + period / 2, period) - period / 2; }

// Mean of phases, taken around the first so that values on both sides of the
// wrap (998 and 2 ps) average to 0 and not to 500.
inline double circular_mean(const std::vector<double>& values, double period) {
    if (values.empty()) throw std::runtime_error("circular_mean: no values");
    double sum = 0;
    for (double v : values) sum += wrap_signed(v - values[0], period);
    return wrap(values[0] + sum / values.size(), period);
}

inline double spread(const std::vector<double>& values, double period) {
    double mean = circular_mean(values, period), low = 0, high = 0;
    for (double v : values) {
        double d = wrap_signed(v - mean, period);
        low = std::min(low, d);
        high = std::max(high, d);
    }
    return high - low;
}

// delay of each pin crossing after the last reference crossing before it
inline std::vector<double> delays_after(const std::vector<double>& reference, const std::vector<double>& pin) {
    std::vector<double> delays;
    for (double t : pin) {
        auto it = std::lower_bound(reference.begin(), reference.end(), t);
        if (it == reference.begin())
            throw std::runtime_error("no reference crossing before the pin crossing at " + std::to_string(t) + " ps");
        delays.push_back(t - *(it - 1));
    }
    return delays;
}

inline std::vector<double> within(const std::vector<double>& times, double from, double to) {
    std::vector<double> result;
    for (double t : times)
        if (t >= from && t < to) result.push_back(t);
    return result;
}

inline double mid_level(const std::vector<double>& time, const std::vector<double>& v, double from, double to,
                        const std::string& name) {
    double low = std::numeric_limits<double>::infinity(), high = -low;
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= from && time[i] <= to) {
            low = std::min(low, v[i]);
            high = std::max(high, v[i]);
        }
    if (!(high - low > 1e-3)) throw std::runtime_error(name + " does not swing between " + std::to_string(from) +
                                                       " and " + std::to_string(to) + " ps");
    return (low + high) / 2;
}

inline void check_period(const std::vector<double>& crossings, double from, double to, double period,
                         const std::string& name) {
    auto inside = within(crossings, from, to);
    if (inside.size() < 3) throw std::runtime_error(name + " has fewer than three rising crossings in the span");
    double mean = (inside.back() - inside.front()) / (inside.size() - 1);
    if (std::fabs(mean - period) > 0.01 * period)
        throw std::runtime_error(name + " period is " + std::to_string(mean) + " ps, expected " +
                                 std::to_string(period));
}

// trapezoid integral over [from, to], time in ps
inline double integral(const std::vector<double>& time, const std::vector<double>& v, double from, double to) {
    if (!(from >= time.front() && to <= time.back() && to >= from))
        throw std::runtime_error("integral: span outside the record");
    double sum = 0, t_last = from, v_last = wave::at(time, v, from);
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from || time[i] >= to) continue;
        sum += 0.5 * (v_last + v[i]) * (time[i] - t_last);
        t_last = time[i];
        v_last = v[i];
    }
    sum += 0.5 * (v_last + wave::at(time, v, to)) * (to - t_last);
    return sum;
}

// ---------------------------------------------------------------- alignment
struct Alignment {
    int shift = 0;       // record index minus sent bit index
    int mismatches = 0;  // over the alignment window
    int runner_up = -1;  // fewest mismatches at any other shift, -1 if none
};

// candidates hold (shift, mismatches over align_bits)
inline Alignment pick(const std::vector<std::pair<int, int>>& candidates, const std::string& what) {
    if (candidates.empty()) throw std::runtime_error(what + ": no latency in range covers the alignment bits");
    Alignment best{candidates[0].first, candidates[0].second, -1};
    int most = 0;
    for (const auto& c : candidates) {
        if (c.second < best.mismatches) best = {c.first, c.second, -1};
        most = std::max(most, c.second);
    }
    for (const auto& c : candidates)
        if (c.first != best.shift && (best.runner_up < 0 || c.second < best.runner_up)) best.runner_up = c.second;

    if (best.mismatches > align_clean) {
        std::string hint = most >= align_bits - align_clean ? " (it fits inverted)" : "";
        throw std::runtime_error(what + ": no latency fits the preamble, best has " + std::to_string(best.mismatches) +
                                 " of " + std::to_string(align_bits) + " bits wrong" + hint);
    }
    if (best.runner_up >= 0 && best.runner_up <= align_margin)
        throw std::runtime_error(what + ": latency ambiguous, " + std::to_string(best.mismatches) + " and " +
                                 std::to_string(best.runner_up) + " of " + std::to_string(align_bits) + " bits wrong");
    return best;
}

// ---------------------------------------------------------------- lane figures
struct Figures {
    int errors = 0;
    int bits_checked = 0;
    double eye_even_mv = 0;
    double eye_odd_mv = 0;
    double eye_mv = 0;
    double energy_pj_per_bit = 0;
    std::array<double, 4> clock_error_ps{};  // in the order of phases
    double clock_table_error_ps = 0;
    int edge_errors = 0;
    int edge_bits_checked = 0;
    Alignment samples;  // vin samples to sent bits
    Alignment stream;   // received data to sent bits
    double start_ps = 0;
};

// Every slicer samples aperture_ps after its clock-pin crossing, so the eye
// and the edge check read vin there.
inline Figures check(const wave::Table& record, const std::vector<int>& bits, const Transmit& tx,
                     const std::map<std::string, double>& codes_in, double vdd, const std::string& codes_path = "codes",
                     double aperture_ps = 0) {
    // arguments
    if (!(vdd > 0)) throw std::runtime_error("vdd must be positive");
    if (!(aperture_ps >= 0 && aperture_ps < 200)) throw std::runtime_error("aperture outside 0 to 200 ps");
    if (static_cast<int>(bits.size()) != tx.bits)
        throw std::runtime_error(std::to_string(bits.size()) + " bits given, tx says " + std::to_string(tx.bits));
    if (tx.preamble < align_bits)
        throw std::runtime_error("preamble of " + std::to_string(tx.preamble) + " bits is shorter than the " +
                                 std::to_string(align_bits) + "-bit alignment window");
    if (tx.bits < tx.preamble + compared_bits)
        throw std::runtime_error(std::to_string(tx.bits) + " bits sent, preamble plus " +
                                 std::to_string(compared_bits) + " needs " +
                                 std::to_string(tx.preamble + compared_bits));

    std::vector<double> time;
    for (double t : record["time"]) time.push_back(t * 1e12);
    const auto& vin = record["vin"];
    const auto& ck_ref = record["ck_ref"];
    const auto& clk250 = record["clk250"];
    const auto& idd = record["idd"];
    std::array<const std::vector<double>*, 4> clocks{};
    for (int p = 0; p < 4; ++p) clocks[p] = &record[phases[p]];
    std::map<std::string, std::array<const std::vector<double>*, 4>> q;
    for (std::string stream : {"data_even", "data_odd", "edge_even", "edge_odd"})
        for (int k = 0; k < 4; ++k) q[stream][k] = &record["q_" + stream + "_" + std::to_string(k)];

    std::array<double, 2> threshold_p{}, threshold_m{};
    std::array<double, 4> expected{};
    for (int s = 0; s < 2; ++s) {
        std::string stream = s == 0 ? "edge_even" : "edge_odd";
        threshold_p[s] = need(codes_in, "threshold_p_" + stream + "_mv", codes_path) / 1000;
        threshold_m[s] = need(codes_in, "threshold_m_" + stream + "_mv", codes_path) / 1000;
    }
    for (int p = 0; p < 4; ++p) expected[p] = need(codes_in, "expected_" + phases[p] + "_ps", codes_path);

    const double ui = tx.ui_ps, period = 2 * ui, half = vdd / 2;
    const int first_align = tx.preamble - align_bits;
    const int first = tx.preamble, last = tx.preamble + compared_bits;
    Figures f;

    // data samples, clk0 for even bits and clk180 for odd
    struct Sample {
        double t;
        int path;
    };
    std::vector<Sample> samples;
    for (double t : wave::crossings(time, *clocks[0], half, wave::Edge::rising))
        if (t + aperture_ps < time.back()) samples.push_back({t + aperture_ps, 0});
    for (double t : wave::crossings(time, *clocks[2], half, wave::Edge::rising))
        if (t + aperture_ps < time.back()) samples.push_back({t + aperture_ps, 1});
    std::sort(samples.begin(), samples.end(), [](const Sample& a, const Sample& b) { return a.t < b.t; });

    // samples to sent bits by the sign of vin
    std::vector<std::pair<int, int>> candidates;
    for (size_t k0 = 0; k0 + align_bits <= samples.size(); ++k0) {
        double lag = samples[k0].t - (tx.delay_ps + first_align * ui);
        if (lag <= 0 || lag > max_latency_ui * ui) continue;
        int wrong = 0;
        for (int j = 0; j < align_bits; ++j)
            wrong += (wave::at(time, vin, samples[k0 + j].t) > 0) != (bits[first_align + j] == 1);
        candidates.push_back({static_cast<int>(k0) - first_align, wrong});
    }
    f.samples = pick(candidates, "vin at the data clocks");

    for (int n = first_align; n < last; ++n) {
        long k = static_cast<long>(n) + f.samples.shift;
        if (k >= static_cast<long>(samples.size()))
            throw std::runtime_error("record too short, bit " + std::to_string(n) + " has no data sample");
        if (samples[k].path != n % 2)
            throw std::runtime_error("bit " + std::to_string(n) + " is sampled on " +
                                     (samples[k].path == 0 ? "clk0" : "clk180") + ", even bits must fall on clk0");
        if (n > first_align) {
            double gap = samples[k].t - samples[k - 1].t;
            if (gap < 0.5 * ui || gap > 1.5 * ui)
                throw std::runtime_error("data samples of bits " + std::to_string(n - 1) + " and " +
                                         std::to_string(n) + " are " + std::to_string(gap) + " ps apart");
        }
    }
    auto sample_time = [&](int n) { return samples[n + f.samples.shift].t; };

    // eye conditioned on the previous bit
    const double infinity = std::numeric_limits<double>::infinity();
    double lowest_one[2][2] = {{infinity, infinity}, {infinity, infinity}};
    double highest_zero[2][2] = {{-infinity, -infinity}, {-infinity, -infinity}};
    for (int n = first; n < last; ++n) {
        double v = wave::at(time, vin, sample_time(n));
        int path = n % 2, previous = bits[n - 1];
        if (bits[n]) lowest_one[path][previous] = std::min(lowest_one[path][previous], v);
        else highest_zero[path][previous] = std::max(highest_zero[path][previous], v);
    }
    std::array<double, 2> eye{infinity, infinity};
    for (int path = 0; path < 2; ++path)
        for (int previous = 0; previous < 2; ++previous) {
            if (std::isinf(lowest_one[path][previous]) || std::isinf(highest_zero[path][previous]))
                throw std::runtime_error(std::string(path == 0 ? "even" : "odd") + " path lacks a 0 or a 1 after a " +
                                         std::to_string(previous));
            eye[path] = std::min(eye[path], lowest_one[path][previous] - highest_zero[path][previous]);
        }
    f.eye_even_mv = 1000 * eye[0];
    f.eye_odd_mv = 1000 * eye[1];
    f.eye_mv = std::min(f.eye_even_mv, f.eye_odd_mv);

    // energy over the compared span
    f.start_ps = sample_time(first);
    const double stop = f.start_ps + compared_bits * ui;
    if (stop > time.back()) throw std::runtime_error("record ends before the compared span");
    f.energy_pj_per_bit = vdd * integral(time, idd, f.start_ps, stop) / compared_bits;
    if (!(f.energy_pj_per_bit > 0))
        throw std::runtime_error("no energy drawn from vdd over the compared span, check the sign of idd");

    // clock pins against the bench clock
    double reference_level = mid_level(time, ck_ref, f.start_ps, stop, "ck_ref");
    auto reference = wave::crossings(time, ck_ref, reference_level, wave::Edge::rising);
    check_period(reference, f.start_ps, stop, period, "ck_ref");
    std::array<std::vector<double>, 4> rising;
    for (int p = 0; p < 4; ++p) {
        rising[p] = wave::crossings(time, *clocks[p], half, wave::Edge::rising);
        auto pins = within(rising[p], f.start_ps, stop);
        double count = (stop - f.start_ps) / period;
        if (std::fabs(pins.size() - count) > 1)
            throw std::runtime_error(phases[p] + " has " + std::to_string(pins.size()) +
                                     " rising crossings in the compared span, expected about " +
                                     std::to_string(count));
        double measured = circular_mean(delays_after(reference, pins), period);
        f.clock_error_ps[p] = wrap_signed(measured - expected[p], period);
        f.clock_table_error_ps = std::max(f.clock_table_error_ps, std::fabs(f.clock_error_ps[p]));
    }

    // words at clk250 falling, unpacked d0 e0 d1 e1 ... in time order
    std::vector<int> received, edges;
    std::vector<double> read_time;
    auto bit = [&](const std::vector<double>* column, double t) { return wave::at(time, *column, t) > half ? 1 : 0; };
    for (double t : wave::crossings(time, clk250, half, wave::Edge::falling)) {
        for (int k = 0; k < 4; ++k) {
            received.push_back(bit(q["data_even"][k], t));
            received.push_back(bit(q["data_odd"][k], t));
            edges.push_back(bit(q["edge_even"][k], t));
            edges.push_back(bit(q["edge_odd"][k], t));
        }
        read_time.push_back(t);
    }

    // received data to sent bits
    candidates.clear();
    for (size_t m0 = 0; m0 + align_bits <= received.size(); ++m0) {
        double lag = read_time[m0 / 8] - (tx.delay_ps + first_align * ui);
        if (lag <= 0 || lag > max_latency_ui * ui) continue;
        int wrong = 0;
        for (int j = 0; j < align_bits; ++j) wrong += received[m0 + j] != bits[first_align + j];
        candidates.push_back({static_cast<int>(m0) - first_align, wrong});
    }
    f.stream = pick(candidates, "received data");
    if (f.stream.shift % 2 != 0)
        throw std::runtime_error("received data fits with odd bits in the even slots (shift " +
                                 std::to_string(f.stream.shift) + ")");

    // errors over the compared bits
    for (int n = first; n < last; ++n) {
        long m = static_cast<long>(n) + f.stream.shift;
        if (m >= static_cast<long>(received.size()))
            throw std::runtime_error("record too short, bit " + std::to_string(n) + " is never read");
        if (read_time[m / 8] <= sample_time(n))
            throw std::runtime_error("bit " + std::to_string(n) + " is read before it is sampled");
        f.errors += received[m] != bits[n];
    }
    f.bits_checked = compared_bits;

    // edge bits against vin at the edge clocks
    for (int n = first; n < last; ++n) {
        int path = n % 2;
        const auto& pins = rising[path == 0 ? 1 : 3];
        double t0 = sample_time(n);
        auto it = std::upper_bound(pins.begin(), pins.end(), t0);
        if (it == pins.end() || *it >= t0 + ui)
            throw std::runtime_error("no " + phases[path == 0 ? 1 : 3] + " crossing within one UI after bit " +
                                     std::to_string(n));
        long m = static_cast<long>(n) + f.stream.shift;
        double v = wave::at(time, vin, *it + aperture_ps);
        double threshold = received[m] ? threshold_p[path] : threshold_m[path];
        if (std::fabs(v - threshold) <= edge_band_v) continue;
        ++f.edge_bits_checked;
        f.edge_errors += edges[m] != (v > threshold ? 1 : 0);
    }
    if (f.edge_bits_checked < min_edge_bits)
        throw std::runtime_error("only " + std::to_string(f.edge_bits_checked) + " edge bits lie more than 10 mV " +
                                 "from their threshold, at least " + std::to_string(min_edge_bits) + " needed");
    return f;
}

// ---------------------------------------------------------------- codes to levels
// Columns of a 64-row table under a header line, by code; '#' lines are notes.
inline std::map<std::string, std::array<double, codes>> read_code_table(const std::string& path,
                                                                        const std::vector<std::string>& wanted) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::vector<std::string> header;
    std::map<std::string, std::array<double, codes>> result;
    std::vector<bool> seen(codes, false);
    std::string line;
    for (size_t row = 1; std::getline(in, line); ++row) {
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;
        std::string where = path + ":" + std::to_string(row);
        if (header.empty()) {
            header = words;
            if (header[0] != "code") throw std::runtime_error(where + ": first column must be code");
            for (const auto& name : wanted)
                if (std::find(header.begin(), header.end(), name) == header.end())
                    throw std::runtime_error(where + ": column " + name + " missing");
            continue;
        }
        if (words.size() != header.size()) throw std::runtime_error(where + ": field count differs from the header");
        int code = whole(number(words[0], where), where + ": code");
        if (code >= codes || seen[code]) throw std::runtime_error(where + ": code out of range or repeated");
        seen[code] = true;
        for (size_t i = 1; i < words.size(); ++i) result[header[i]][code] = number(words[i], where);
    }
    for (int code = 0; code < codes; ++code)
        if (!seen[code]) throw std::runtime_error(path + ": code " + std::to_string(code) + " missing");
    return result;
}

// Edge thresholds and expected clock-pin delays at the codes in use, in the
// keys that check() reads.
inline std::map<std::string, double> resolve(const std::map<std::string, double>& codes_in,
                                             const std::map<std::string, std::array<double, codes>>& dac,
                                             const std::map<std::string, std::array<double, codes>>& clocks,
                                             const std::string& codes_path) {
    auto code_of = [&](const std::string& key) {
        int code = whole(need(codes_in, key, codes_path), codes_path + ": " + key);
        if (code >= codes) throw std::runtime_error(codes_path + ": " + key + " outside 0..63");
        return code;
    };
    std::map<std::string, double> result = codes_in;
    for (std::string stream : {"edge_even", "edge_odd"}) {
        result["threshold_p_" + stream + "_mv"] = dac.at("threshold_p_mv")[code_of("code_p_" + stream)];
        result["threshold_m_" + stream + "_mv"] = dac.at("threshold_m_mv")[code_of("code_m_" + stream)];
    }
    int data = code_of("data_code"), edge = code_of("edge_code");
    result["expected_clk0_ps"] = wrap(clocks.at("clk0_ps")[data], clock_period_ps);
    result["expected_clk180_ps"] = wrap(clocks.at("clk180_ps")[data], clock_period_ps);
    result["expected_clk90_ps"] = wrap(clocks.at("clk90_ps")[edge], clock_period_ps);
    result["expected_clk270_ps"] = wrap(clocks.at("clk270_ps")[edge], clock_period_ps);
    return result;
}

// ---------------------------------------------------------------- clock table
struct Window {
    double start_ps = 0;
    double stop_ps = 0;
    int code = 0;
};

// Rows of start_ps stop_ps code under that header; '#' lines are notes.
inline std::vector<Window> read_windows(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::vector<Window> windows;
    std::vector<bool> seen(codes, false);
    bool header = false;
    std::string line;
    for (size_t row = 1; std::getline(in, line); ++row) {
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;
        std::string where = path + ":" + std::to_string(row);
        if (!header) {
            if (words != std::vector<std::string>{"start_ps", "stop_ps", "code"})
                throw std::runtime_error(where + ": header must be 'start_ps stop_ps code'");
            header = true;
            continue;
        }
        if (words.size() != 3) throw std::runtime_error(where + ": expected three fields");
        double start = number(words[0], where), stop = number(words[1], where);
        int code = whole(number(words[2], where), where + ": code");
        if (code >= codes) throw std::runtime_error(where + ": code outside 0..63");
        if (seen[code]) throw std::runtime_error(where + ": code " + std::to_string(code) + " given twice");
        if (!(stop > start)) throw std::runtime_error(where + ": window ends before it starts");
        seen[code] = true;
        windows.push_back({start, stop, code});
    }
    if (!header) throw std::runtime_error(path + ": no header");
    if (windows.empty()) throw std::runtime_error(path + ": no windows");
    return windows;
}

// One window for each measured code, in code order. The measured codes are
// 0, s, 2s ... for a stride s of 1, 2 or 4.
inline std::vector<Window> read_schedule(const std::string& path) {
    auto windows = read_windows(path);
    int stride = codes / static_cast<int>(windows.size());
    if ((stride != 1 && stride != 2 && stride != 4) || stride * static_cast<int>(windows.size()) != codes)
        throw std::runtime_error(path + ": " + std::to_string(windows.size()) + " windows, expected 64, 32 or 16");
    std::sort(windows.begin(), windows.end(), [](const Window& a, const Window& b) { return a.code < b.code; });
    for (int i = 0; i < static_cast<int>(windows.size()); ++i)
        if (windows[i].code != i * stride)
            throw std::runtime_error(path + ": code " + std::to_string(i * stride) + " missing");
    return windows;
}

// the single window of the last code after its hold
inline Window read_hold(const std::string& path) {
    auto windows = read_windows(path);
    if (windows.size() != 1) throw std::runtime_error(path + ": expected one window");
    return windows[0];
}

struct ClockTable {
    std::array<std::array<double, 4>, codes> ps{};  // [code][phase], phases in clock order
    std::vector<int> measured;                      // codes measured, the others interpolated
    std::array<double, 4> lag_ps{};                 // taken off every measured code
    std::vector<std::string> notes;
};

// With a hold window, the last measured code is measured again after a long
// hold, and the difference, the lag of a window that follows a move, is
// taken off every measured code of that phase.
inline ClockTable measure_clock_table(const wave::Table& record, const std::vector<Window>& windows, double vdd,
                                      const Window* hold = nullptr) {
    if (!(vdd > 0)) throw std::runtime_error("vdd must be positive");
    const int count = static_cast<int>(windows.size());
    if (count == 0 || codes % count != 0) throw std::runtime_error("schedule must hold 64, 32 or 16 windows");
    const int stride = codes / count;
    for (int i = 0; i < count; ++i)
        if (windows[i].code != i * stride) throw std::runtime_error("schedule codes are not 0, stride, 2 stride ...");
    std::vector<double> time;
    for (double t : record["time"]) time.push_back(t * 1e12);
    double from = windows[0].start_ps, to = windows[0].stop_ps;
    for (const auto& w : windows) {
        from = std::min(from, w.start_ps);
        to = std::max(to, w.stop_ps);
    }
    if (hold) {
        if (hold->code != windows.back().code)
            throw std::runtime_error("the hold window must hold the last measured code");
        if (!(hold->start_ps >= windows.back().stop_ps && hold->stop_ps > hold->start_ps))
            throw std::runtime_error("the hold window must follow the sweep");
        to = std::max(to, hold->stop_ps);
    }
    if (from < time.front() || to > time.back()) throw std::runtime_error("schedule reaches outside the record");

    double reference_level = mid_level(time, record["ck_ref"], from, to, "ck_ref");
    auto reference = wave::crossings(time, record["ck_ref"], reference_level, wave::Edge::rising);
    check_period(reference, from, to, clock_period_ps, "ck_ref");

    ClockTable table;
    for (const auto& w : windows) table.measured.push_back(w.code);
    char text[160];
    for (int p = 0; p < 4; ++p) {
        auto rising = wave::crossings(time, record[phases[p]], vdd / 2, wave::Edge::rising);

        // mean delay in each measured code's window
        auto mean_delay = [&](const Window& window) {
            auto pins = within(rising, window.start_ps, window.stop_ps);
            if (pins.empty())
                throw std::runtime_error("code " + std::to_string(window.code) + ": no " + phases[p] +
                                         " crossing in its window");
            auto delays = delays_after(reference, pins);
            double width = spread(delays, clock_period_ps);
            if (width > clock_period_ps / codes) {
                std::snprintf(text, sizeof text, "code %d %s crossings spread over %.1f ps", window.code,
                              phases[p].c_str(), width);
                table.notes.push_back(text);
            }
            return circular_mean(delays, clock_period_ps);
        };
        std::vector<double> raw(count);
        for (int i = 0; i < count; ++i) raw[i] = mean_delay(windows[i]);
        if (hold) {
            table.lag_ps[p] = wrap_signed(raw[count - 1] - mean_delay(*hold), clock_period_ps);
            if (std::fabs(table.lag_ps[p]) > clock_period_ps / codes)
                throw std::runtime_error(phases[p] + " lags its held value by " + std::to_string(table.lag_ps[p]) +
                                         " ps, more than a code");
            for (double& value : raw) value -= table.lag_ps[p];
        }

        // unwrap so that the column rises with the code
        std::vector<double> unwrapped(count + 1);
        unwrapped[0] = raw[0];
        for (int i = 1; i <= count; ++i) {
            int a = (i - 1) * stride, b = (i * stride) % codes;
            double step = wrap_signed(raw[i % count] - raw[i - 1], clock_period_ps);
            if (std::fabs(step) > max_step_ps * stride) {
                std::snprintf(text, sizeof text, "%s steps by %.1f ps from code %d to %d, more than %.0f ps",
                              phases[p].c_str(), step, a, b, max_step_ps * stride);
                throw std::runtime_error(text);
            }
            if (step <= 0) {
                std::snprintf(text, sizeof text, "%s does not advance from code %d to %d (%.1f ps)", phases[p].c_str(),
                              a, b, step);
                table.notes.push_back(text);
            }
            unwrapped[i] = unwrapped[i - 1] + step;
        }
        double turns = (unwrapped[count] - unwrapped[0]) / clock_period_ps;
        if (std::lround(turns) != 1)
            throw std::runtime_error(phases[p] + " turns " + std::to_string(std::lround(turns)) +
                                     " periods over the 64 codes, expected one");

        // codes between the measured ones on a straight line
        for (int code = 0; code < codes; ++code) {
            int i = code / stride;
            double fraction = double(code - i * stride) / stride;
            table.ps[code][p] = unwrapped[i] + fraction * (unwrapped[i + 1] - unwrapped[i]);
        }
    }
    return table;
}

inline void write_clock_table(const std::string& path, const ClockTable& table) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": cannot write");
    char text[160];
    std::snprintf(text, sizeof text, "%4s %10s %10s %10s %10s\n", "code", "clk0_ps", "clk180_ps", "clk90_ps",
                  "clk270_ps");
    out << text;
    for (int code = 0; code < codes; ++code) {
        const auto& row = table.ps[code];
        std::snprintf(text, sizeof text, "%4d %10.3f %10.3f %10.3f %10.3f\n", code, row[file_order[0]],
                      row[file_order[1]], row[file_order[2]], row[file_order[3]]);
        out << text;
    }
    if (!table.measured.empty() && table.measured.size() != static_cast<size_t>(codes))
        out << "# codes measured every " << codes / table.measured.size() << ", the others interpolated\n";
    std::snprintf(text, sizeof text, "# lag taken off: clk0 %.3f clk90 %.3f clk180 %.3f clk270 %.3f ps\n",
                  table.lag_ps[0], table.lag_ps[1], table.lag_ps[2], table.lag_ps[3]);
    out << text;
    for (const auto& note : table.notes) out << "# note: " << note << "\n";
    if (!out) throw std::runtime_error(path + ": write failed");
}

}  // namespace lane
