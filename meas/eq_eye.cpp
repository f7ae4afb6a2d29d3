// ============================================================================
// eq_eye.cpp  cursors and eye, tap on and off, from a front-end run
// ============================================================================
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>

#include "../model/codes.hpp"
#include "eye_margin.hpp"
#include "wave.hpp"

namespace {

const char* usage =
    "usage: eq_eye --frontend frontend.dat --bits bits.txt --tx tx.txt [--step-ps 5] [--level-mv 0]\n";

double number(const std::string& option, const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(option + ": bad number '" + text + "'");
    return value;
}

// the specification's eye-height limit, as a margin that the opening must keep
constexpr double eye_limit_mv = 70;

void figure(const std::string& name, double value) { std::printf("%s = %.4f\n", name.c_str(), value); }

}  // namespace

int main(int argc, char** argv) {
    try {
        // options
        const std::set<std::string> files = {"--frontend", "--bits", "--tx"};
        const std::set<std::string> numbers = {"--step-ps", "--level-mv"};
        std::map<std::string, std::string> option;
        for (int i = 1; i < argc; i += 2) {
            std::string key = argv[i];
            if (!files.count(key) && !numbers.count(key)) throw std::runtime_error("unknown option " + key);
            if (i + 1 >= argc) throw std::runtime_error(key + " needs a value");
            if (option.count(key)) throw std::runtime_error(key + " given twice");
            option[key] = argv[i + 1];
        }
        for (const auto& key : files)
            if (!option.count(key)) throw std::runtime_error(key + " missing");
        dibit::Settings settings;
        eye_margin::Sweep sweep;
        if (option.count("--step-ps")) settings.step_ps = sweep.step_ps = number("--step-ps", option["--step-ps"]);
        if (option.count("--level-mv")) sweep.level = 1e-3 * number("--level-mv", option["--level-mv"]);

        // responses
        auto tx = codes::read_tx(option["--tx"]);
        auto bits = codes::read_bits(option["--bits"]);
        if (static_cast<long>(bits.size()) != tx.bits)
            throw std::runtime_error(option["--bits"] + ": " + std::to_string(bits.size()) + " bits, " +
                                     option["--tx"] + " says " + std::to_string(tx.bits));
        dibit::Pattern pattern(bits);
        auto frontend = wave::read(option["--frontend"]);
        std::vector<double> time_ps;
        for (double t : frontend["time"]) time_ps.push_back(1e12 * t);
        auto r = dibit::extract(time_ps, frontend["vin"], pattern, tx.delay_ps, tx.ui_ps, settings);

        // eyes over the compared period after the preamble
        const long first = tx.preamble, count = codes::compared_bits;
        auto on = eye_margin::horizontal(r, pattern, first, count, true, sweep);
        auto off = eye_margin::horizontal(r, pattern, first, count, false, sweep);
        eye_margin::Sweep limit = sweep;
        limit.level = 1e-3 * eye_limit_mv;
        auto on_limit = eye_margin::horizontal(r, pattern, first, count, true, limit);
        auto off_limit = eye_margin::horizontal(r, pattern, first, count, false, limit);
        auto even = dibit::cursors(r, 0, on.tau_ps);
        auto odd = dibit::cursors(r, 1, on.tau_ps);

        figure("main_even_mv", 1e3 * even.main);
        figure("main_odd_mv", 1e3 * odd.main);
        figure("h1_even_mv", 1e3 * even.h1);
        figure("h1_odd_mv", 1e3 * odd.h1);
        figure("h1_ratio", std::max(even.h1 / even.main, odd.h1 / odd.main));
        figure("residual_mv", 1e3 * std::max(even.residual, odd.residual));
        figure("eye_tap_on_mv", 1e3 * on.height);
        figure("eye_tap_off_mv", 1e3 * off.height);
        figure("hmargin_tap_on_ui", on.width_ui);
        figure("hmargin_tap_off_ui", off.width_ui);
        figure("hmargin70_tap_on_ui", on_limit.width_ui);
        figure("hmargin70_tap_off_ui", off_limit.width_ui);
        figure("tau_tap_on_ps", on.tau_ps);
        figure("tau_tap_off_ps", off.tau_ps);
        figure("fit_explained", r.explained);
        figure("fit_rms_mv", 1e3 * r.fit_rms);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "eq_eye: %s\n%s", error.what(), usage);
        return 1;
    }
    return 0;
}
