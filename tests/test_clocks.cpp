// ============================================================================
// test_clocks.cpp  clock half-period and duty figures on synthetic clocks
// ============================================================================
#include "../meas/clocks.hpp"
#include "check.hpp"

#include <cstdio>
#include <fstream>
#include <string>
#include <sys/stat.h>

namespace {

const std::string scratch = "build/tests/clocks/";

// ---------------------------------------------------------------- synthetic clocks
// A 1 GHz clock from 0 to 1.8 V that rises through 0.9 V at rise + 1000 k ps
// and stays high for high ps, with 30 ps linear edges.
struct Clock {
    double rise = 0, high = 500;

    double operator()(double t) const {
        double phase = std::fmod(t - rise + 10000, 1000);
        double ramp = 30;
        if (phase < ramp / 2) return 0.9 + 1.8 * phase / ramp;
        if (phase < high - ramp / 2) return 1.8;
        if (phase < high + ramp / 2) return 0.9 - 1.8 * (phase - high) / ramp;
        if (phase < 1000 - ramp / 2) return 0;
        return 0.9 + 1.8 * (phase - 1000) / ramp;
    }
};

struct Run {
    Clock clock0{100, 500}, clock90{350, 500}, clock180{600, 500}, clock270{850, 500};
};

// wrdata layout: time and each column, every 2 ps from 0 to 12 ns
std::string write(const Run& run, const std::string& name, bool drop_clock270 = false) {
    mkdir("build", 0755);
    mkdir("build/tests", 0755);
    mkdir(scratch.c_str(), 0755);
    std::string path = scratch + name;
    std::ofstream out(path);
    out << "time ck_ref clock0 clock90 clock180" << (drop_clock270 ? "" : " clock270") << "\n";
    for (int i = 0; i <= 6000; ++i) {
        double t = 2.0 * i;
        char line[200];
        std::snprintf(line, sizeof line, "%.6e %.6f %.6f %.6f %.6f", t * 1e-12, Clock{0, 500}(t), run.clock0(t),
                      run.clock90(t), run.clock180(t));
        out << line;
        if (!drop_clock270) {
            std::snprintf(line, sizeof line, " %.6f", run.clock270(t));
            out << line;
        }
        out << "\n";
    }
    return path;
}

clocks::Result measure(const Run& run, const std::string& name) {
    return clocks::measure(wave::read(write(run, name)), 6000);
}

}  // namespace

int main() {
    // ideal quadrature clocks
    {
        auto r = measure(Run{}, "ideal.dat");
        CHECK_NEAR(r.half_period_error_ps, 0, 0.1);
        CHECK_NEAR(r.duty_error_ps, 0, 0.1);
        CHECK_NEAR(r.quarter_ps, 250, 0.1);
        CHECK(r.periods >= 4);
    }

    // clock180 20 ps late: half-period error on the first pair alone, duty untouched
    {
        Run run;
        run.clock180.rise = 620;
        auto r = measure(run, "late180.dat");
        CHECK_NEAR(r.half_ps[0], 20, 0.2);
        CHECK_NEAR(r.half_ps[1], 0, 0.2);
        CHECK_NEAR(r.half_period_error_ps, 20, 0.2);
        CHECK_NEAR(r.duty_error_ps, 0, 0.2);
    }

    // clock180 early rather than late gives the same magnitude
    {
        Run run;
        run.clock180.rise = 588;
        auto r = measure(run, "early180.dat");
        CHECK_NEAR(r.half_period_error_ps, 12, 0.2);
    }

    // the worse of the two pairs is taken, in both orders
    {
        Run run;
        run.clock180.rise = 607;
        run.clock270.rise = 839;
        auto r = measure(run, "worse270.dat");
        CHECK_NEAR(r.half_ps[0], 7, 0.2);
        CHECK_NEAR(r.half_ps[1], 11, 0.2);
        CHECK_NEAR(r.half_period_error_ps, 11, 0.2);
        run.clock180.rise = 589;
        run.clock270.rise = 857;
        r = measure(run, "worse180.dat");
        CHECK_NEAR(r.half_period_error_ps, 11, 0.2);
    }

    // duty: a short high time of clock90 and a long one of clock270, in both orders
    {
        Run run;
        run.clock90.high = 470;
        run.clock270.high = 516;
        auto r = measure(run, "duty90.dat");
        CHECK_NEAR(r.duty_ps[1], 30, 0.2);
        CHECK_NEAR(r.duty_ps[3], 16, 0.2);
        CHECK_NEAR(r.duty_error_ps, 30, 0.2);
        CHECK_NEAR(r.half_period_error_ps, 0, 0.2);
        run.clock90.high = 516;
        run.clock270.high = 470;
        r = measure(run, "duty270.dat");
        CHECK_NEAR(r.duty_error_ps, 30, 0.2);
        CHECK_NEAR(r.duty_ps[1], 16, 0.2);
    }

    // a window shorter than four periods, a missing column, a garbled and a missing file all fail
    {
        Run run;
        std::string path = write(run, "short.dat");
        wave::Table table = wave::read(path);
        CHECK_THROWS(clocks::measure(table, 11500));
        CHECK_THROWS(clocks::measure(wave::read(write(run, "no270.dat", true)), 6000));
        CHECK_THROWS(clocks::measure(wave::read("tests/cases/clocks/garbled.dat"), 6000));
        CHECK_THROWS(wave::read(scratch + "absent.dat"));
    }

    // a 500 MHz clock in place of a 1 GHz one fails
    {
        std::string path = scratch + "slow.dat";
        std::ofstream out(path);
        out << "time clock0 clock90 clock180 clock270\n";
        for (int i = 0; i <= 6000; ++i) {
            double t = 2.0 * i;
            double v = std::fmod(t, 2000) < 1000 ? 1.8 : 0;
            out << t * 1e-12 << " " << v << " " << v << " " << v << " " << v << "\n";
        }
        out.close();
        CHECK_THROWS(clocks::measure(wave::read(path), 6000));
    }

    return check::summary("test_clocks");
}
