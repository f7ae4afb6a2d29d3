// ============================================================================
// test_channel_check.cpp  channel check on a known low-pass
// ============================================================================
#include "../meas/wave.hpp"
#include "check.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <sys/wait.h>

namespace {

constexpr double pi = 3.14159265358979323846;

// First-order low-pass at -14 dB at 1 GHz, so fc = 1 GHz / sqrt(10^1.4 - 1).
const double fc = 1e9 / std::sqrt(std::pow(10.0, 1.4) - 1);
const double tau = 1 / (2 * pi * fc);

// Source: 0.8 V from 1 ns, 30 ps edges, 500 ps between mid-crossings.
double ramp(double t, double start) { return t > start ? t - start : 0.0; }
double source(double t) {
    double slope = 0.8 / 30e-12;
    return slope * (ramp(t, 1e-9) - ramp(t, 1.03e-9) - ramp(t, 1.5e-9) + ramp(t, 1.53e-9));
}

// Exact low-pass response to each ramp, halved by the matched load.
double lowpass_ramp(double t, double start) {
    double x = t - start;
    return x > 0 ? x - tau * (1 - std::exp(-x / tau)) : 0.0;
}
double response(double t) {
    double slope = 0.8 / 30e-12;
    return 0.5 * slope *
           (lowpass_ramp(t, 1e-9) - lowpass_ramp(t, 1.03e-9) - lowpass_ramp(t, 1.5e-9) + lowpass_ramp(t, 1.53e-9));
}

std::string path(const std::string& name) { return "build/tests/" + name; }

void write_sweep(const std::string& name, std::complex<double> factor, bool conjugate = false) {
    std::ofstream out(path(name));
    out << " frequency s21_re s21_im\n";
    for (int k = 0; k <= 4000; ++k) {
        double f = k * 5e6;
        std::complex<double> s21 = factor / std::complex<double>(1, f / fc);
        if (conjugate) s21 = std::conj(s21);
        char line[96];
        std::snprintf(line, sizeof line, " %.8e %.10e %.10e\n", f, s21.real(), s21.imag());
        out << line;
    }
}

void write_pulse(const std::string& name, const std::function<double(double)>& output) {
    std::ofstream out(path(name));
    out << " time vsource vout\n";
    for (int i = 0; i <= 5000; ++i) {
        double t = i * 2e-12;
        char line[96];
        std::snprintf(line, sizeof line, " %.8e %.10e %.10e\n", t, source(t), output(t));
        out << line;
    }
}

void write_text(const std::string& name, const std::string& text) { std::ofstream(path(name)) << text; }

// Runs build/bin/channel_check and returns its exit status.
int run(const std::string& sweep, const std::string& pulse) {
    std::string command =
        "build/bin/channel_check " + path(sweep) + " " + path(pulse) + " > " + path("channel_out.txt") + " 2> " +
        path("channel_error.txt");
    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status)) return -1;
    return WEXITSTATUS(status);
}

double figure(const std::string& key) {
    try {
        return wave::need(wave::read_values(path("channel_out.txt")), key);
    } catch (const std::exception&) {
        return NAN;
    }
}

}  // namespace

int main() {
    std::filesystem::create_directories("build/tests");

    // known low-pass
    write_sweep("channel_ac.dat", 1.0);
    write_pulse("channel_pulse.dat", response);
    CHECK(run("channel_ac.dat", "channel_pulse.dat") == 0);
    CHECK_NEAR(figure("sdd21_1ghz_db"), -14.0, 0.005);
    // The low-pass falls only as 1/f, so the sum cut at 20 GHz leaves about
    // 0.15 % of the peak.
    CHECK(figure("pulse_mismatch_pct") < 0.25);
    double peak = 0, peak_time = 0;
    for (int i = 0; i <= 500000; ++i) {
        double t = i * 2e-14;
        if (response(t) > peak) {
            peak = response(t);
            peak_time = t;
        }
    }
    CHECK_NEAR(figure("pulse_peak_mv"), peak * 1e3, 0.02);
    CHECK_NEAR(figure("pulse_h1_mv"), response(peak_time + 500e-12) * 1e3, 0.05);
    CHECK_NEAR(figure("pulse_precursor_mv"), response(peak_time - 500e-12) * 1e3, 0.05);
    CHECK_NEAR(figure("pulse_delay_ps"), (peak_time - 1.265e-9) * 1e12, 2.5);

    // a factor of 2 in the output or in the sweep
    write_pulse("channel_double.dat", [](double t) { return 2 * response(t); });
    CHECK(run("channel_ac.dat", "channel_double.dat") == 1);
    CHECK_NEAR(figure("pulse_mismatch_pct"), 50, 0.5);
    write_sweep("channel_ac_double.dat", 2.0);
    CHECK(run("channel_ac_double.dat", "channel_pulse.dat") == 1);
    CHECK_NEAR(figure("sdd21_1ghz_db"), -14.0 + 20 * std::log10(2.0), 0.005);
    CHECK_NEAR(figure("pulse_mismatch_pct"), 100, 1);

    // a sign, in the sweep and in the output
    write_sweep("channel_ac_negative.dat", -1.0);
    CHECK(run("channel_ac_negative.dat", "channel_pulse.dat") == 1);
    CHECK_NEAR(figure("sdd21_1ghz_db"), -14.0, 0.005);
    CHECK_NEAR(figure("pulse_mismatch_pct"), 200, 1);
    write_pulse("channel_negative.dat", [](double t) { return -response(t); });
    CHECK(run("channel_ac.dat", "channel_negative.dat") != 0);

    // a conjugated sweep and a late output
    write_sweep("channel_ac_conjugate.dat", 1.0, true);
    CHECK(run("channel_ac_conjugate.dat", "channel_pulse.dat") == 1);
    write_pulse("channel_late.dat", [](double t) { return response(t - 10e-12); });
    CHECK(run("channel_ac.dat", "channel_late.dat") == 1);

    // loss just inside and just outside 0.3 dB
    write_sweep("channel_ac_inside.dat", std::pow(10.0, -0.25 / 20));
    write_pulse("channel_inside.dat", [](double t) { return std::pow(10.0, -0.25 / 20) * response(t); });
    CHECK(run("channel_ac_inside.dat", "channel_inside.dat") == 0);
    CHECK_NEAR(figure("sdd21_1ghz_db"), -14.25, 0.005);
    write_sweep("channel_ac_outside.dat", std::pow(10.0, -0.35 / 20));
    write_pulse("channel_outside.dat", [](double t) { return std::pow(10.0, -0.35 / 20) * response(t); });
    CHECK(run("channel_ac_outside.dat", "channel_outside.dat") == 1);
    CHECK_NEAR(figure("sdd21_1ghz_db"), -14.35, 0.005);

    // the worst difference wins in either order
    auto bumps = [peak](double early, double late) {
        return [=](double t) {
            double bump = std::fabs(t - 3e-9) < 1e-15 ? early : std::fabs(t - 8e-9) < 1e-15 ? late : 0.0;
            return response(t) + bump * peak;
        };
    };
    write_pulse("channel_bumps_a.dat", bumps(0.03, 0.06));
    CHECK(run("channel_ac.dat", "channel_bumps_a.dat") == 1);
    CHECK_NEAR(figure("pulse_mismatch_pct"), 6, 0.1);
    CHECK_NEAR(figure("pulse_mismatch_time_ps"), 8000, 1);
    write_pulse("channel_bumps_b.dat", bumps(0.06, 0.03));
    CHECK(run("channel_ac.dat", "channel_bumps_b.dat") == 1);
    CHECK_NEAR(figure("pulse_mismatch_pct"), 6, 0.1);
    CHECK_NEAR(figure("pulse_mismatch_time_ps"), 3000, 1);

    // missing and garbled input
    CHECK(run("no_such_sweep.dat", "channel_pulse.dat") == 2);
    CHECK(run("channel_ac.dat", "no_such_pulse.dat") == 2);
    write_text("channel_ac_header.dat", " frequency re im\n 0 1 0\n 5e6 1 0\n 1e10 1 0\n");
    CHECK(run("channel_ac_header.dat", "channel_pulse.dat") == 2);
    write_text("channel_ac_word.dat", " frequency s21_re s21_im\n 0 1 0\n 5e6 1x 0\n 1e7 1 0\n");
    CHECK(run("channel_ac_word.dat", "channel_pulse.dat") == 2);
    write_text("channel_ac_short.dat", " frequency s21_re s21_im\n 0 1 0\n 5e6 1\n 1e7 1 0\n");
    CHECK(run("channel_ac_short.dat", "channel_pulse.dat") == 2);
    write_text("channel_ac_nodc.dat", " frequency s21_re s21_im\n 5e6 1 0\n 1e7 1 0\n 3e9 1 0\n");
    CHECK(run("channel_ac_nodc.dat", "channel_pulse.dat") == 2);
    write_text("channel_ac_uneven.dat", " frequency s21_re s21_im\n 0 1 0\n 5e6 1 0\n 2e7 1 0\n 3e9 1 0\n");
    CHECK(run("channel_ac_uneven.dat", "channel_pulse.dat") == 2);
    write_text("channel_ac_narrow.dat", " frequency s21_re s21_im\n 0 1 0\n 5e8 1 0\n 1e9 1 0\n 1.5e9 1 0\n");
    CHECK(run("channel_ac_narrow.dat", "channel_pulse.dat") == 2);
    write_text("channel_ac_empty.dat", "");
    CHECK(run("channel_ac_empty.dat", "channel_pulse.dat") == 2);
    write_text("channel_pulse_column.dat", " time vin vout\n 0 0 0\n 1e-12 0 0\n 2e-12 0 0\n");
    CHECK(run("channel_ac.dat", "channel_pulse_column.dat") == 2);
    write_text("channel_pulse_flat.dat", " time vsource vout\n 0 0 0\n 1e-12 0 0.1\n 2e-12 0 0\n");
    CHECK(run("channel_ac.dat", "channel_pulse_flat.dat") == 2);

    return check::summary("channel_check");
}
