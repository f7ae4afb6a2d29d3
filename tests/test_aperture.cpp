// ============================================================================
// test_aperture.cpp  sampling instant from synthetic ramp runs
// ============================================================================
#include "../meas/aperture.hpp"
#include "check.hpp"

#include <string>
#include <vector>

namespace {

constexpr double vdd = 1.8;

struct Run {
    double even_ps = 23;   // true sampling instant after the clk0 pin crossing
    double odd_ps = 27;    // and after clk180
    int ramps = 40;
    double from_ps = -40, to_ps = 80;
    int mixed = -1;        // this even ramp decides the wrong way
};

// Ramps cross zero at pin + offset, rising at clk0 and falling at clk180.
wave::Table record(const Run& run) {
    std::vector<double> pins0, pins180, crossing;
    for (int k = 0; k < 2 * run.ramps; ++k) {
        double pin = 5000 + 500.0 * k + 300;
        double offset = run.from_ps + (run.to_ps - run.from_ps) * (k / 2) / (run.ramps - 1);
        (k % 2 ? pins180 : pins0).push_back(pin);
        crossing.push_back(pin + offset);
    }
    wave::Table t;
    t.names = {"time", "vin", "clk0", "clk180", "dec_even", "dec_odd"};
    t.columns.resize(6);
    double stop = 5000 + 1000.0 * run.ramps + 1500;
    for (double time = 0; time <= stop; time += 1) {
        // input: level set by the last crossing, a 100 ps linear ramp about it
        double v = -0.15;
        for (size_t k = 0; k < crossing.size(); ++k) {
            double sign = k % 2 ? -1 : 1;
            double x = (time - crossing[k]) / 50;
            if (x >= 1) v = sign * 0.15;
            else if (x > -1) { v = sign * 0.15 * x; break; }
            else break;
        }
        auto clock = [&](const std::vector<double>& pins) {
            for (double p : pins)
                if (time >= p - 10 && time < p + 440) return time < p + 10 ? vdd * (time - p + 10) / 20 : vdd;
            return 0.0;
        };
        // decision from the input at pin + instant, shown 100 ps after the pin
        auto decision = [&](const std::vector<double>& pins, double instant, int parity) {
            double level = 0;
            for (size_t j = 0; j < pins.size(); ++j) {
                if (time < pins[j] + 100) break;
                int k = 2 * static_cast<int>(j) + parity;
                bool late = crossing[k] < pins[j] + instant;
                if (parity == 0 && k / 2 == run.mixed) late = !late;
                bool high = parity == 0 ? late : !late;
                level = high ? vdd : 0;
            }
            return level;
        };
        t.columns[0].push_back(time * 1e-12);
        t.columns[1].push_back(v);
        t.columns[2].push_back(clock(pins0));
        t.columns[3].push_back(clock(pins180));
        t.columns[4].push_back(decision(pins0, run.even_ps, 0));
        t.columns[5].push_back(decision(pins180, run.odd_ps, 1));
    }
    return t;
}

}  // namespace

int main() {
    // known instants, 3 ps between ramps
    Run run;
    auto r = aperture::measure(record(run), vdd, 4000);
    CHECK_NEAR(r.even.ps, 23, 1.6);
    CHECK_NEAR(r.odd.ps, 27, 1.6);
    CHECK_NEAR(r.ps, 25, 1.6);
    CHECK(r.even.samples == 39 && r.odd.samples == 39);  // the last edge has no next one to read at
    CHECK(r.even.overlap_ps == 0);

    // unequal instants in both orders
    Run swapped = run;
    swapped.even_ps = 41;
    swapped.odd_ps = 11;
    r = aperture::measure(record(swapped), vdd, 4000);
    CHECK_NEAR(r.even.ps, 41, 1.6);
    CHECK_NEAR(r.odd.ps, 11, 1.6);

    // one decision the wrong way far from the boundary
    Run mixed = run;
    mixed.mixed = 35;
    CHECK_THROWS(aperture::measure(record(mixed), vdd, 4000));

    // sweep that misses the instant
    Run early = run;
    early.even_ps = 95;
    CHECK_THROWS(aperture::measure(record(early), vdd, 4000));

    // columns swapped or missing
    auto t = record(run);
    std::swap(t.names[4], t.names[5]);
    CHECK_THROWS(aperture::measure(t, vdd, 4000));
    t = record(run);
    t.names[2] = "clk0x";
    CHECK_THROWS(aperture::measure(t, vdd, 4000));
    CHECK_THROWS(aperture::measure(record(run), 0, 4000));

    return check::summary("aperture");
}
