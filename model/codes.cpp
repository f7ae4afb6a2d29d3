// ============================================================================
// codes.cpp  phase code and slicer thresholds for the lane
// ============================================================================
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>

#include "codes.hpp"

namespace {

const char* usage =
    "usage: codes --frontend frontend.dat --bits bits.txt --tx tx.txt --dac dac_table.txt\n"
    "             --clocks clock_table.txt --out codes.txt --spice codes.sp\n"
    "             [--clock-ps 0] [--pre-ui 3] [--post-ui 16] [--step-ps 5]\n";

double number(const std::string& option, const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(option + ": bad number '" + text + "'");
    return value;
}

void figure(const std::string& name, double value) { std::printf("%s = %.3f\n", name.c_str(), value); }
void figure(const std::string& name, int value) { std::printf("%s = %d\n", name.c_str(), value); }

}  // namespace

int main(int argc, char** argv) {
    try {
        // options
        const std::set<std::string> files = {"--frontend", "--bits", "--tx", "--dac", "--clocks", "--out", "--spice"};
        const std::set<std::string> numbers = {"--clock-ps", "--pre-ui", "--post-ui", "--step-ps"};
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

        codes::Timing timing;
        dibit::Settings settings;
        if (option.count("--clock-ps")) timing.clock_ps = number("--clock-ps", option["--clock-ps"]);
        if (option.count("--pre-ui")) settings.pre_ui = number("--pre-ui", option["--pre-ui"]);
        if (option.count("--post-ui")) settings.post_ui = number("--post-ui", option["--post-ui"]);
        if (option.count("--step-ps")) settings.step_ps = number("--step-ps", option["--step-ps"]);
        if (settings.pre_ui < 1 || settings.post_ui < 2)
            throw std::runtime_error("the span must reach at least 1 UI before and 2 UI after the peak");

        // inputs
        auto tx = codes::read_tx(option["--tx"]);
        auto bits = codes::read_bits(option["--bits"]);
        if (static_cast<long>(bits.size()) != tx.bits)
            throw std::runtime_error(option["--bits"] + ": " + std::to_string(bits.size()) + " bits, " +
                                     option["--tx"] + " says " + std::to_string(tx.bits));
        dibit::Pattern pattern(bits);
        auto dac = codes::read_dac_table(option["--dac"]);
        auto clocks = codes::read_clock_table(option["--clocks"]);
        auto frontend = wave::read(option["--frontend"]);
        std::vector<double> time_ps;
        for (double t : frontend["time"]) time_ps.push_back(1e12 * t);
        timing.ui_ps = tx.ui_ps;
        timing.delay_ps = tx.delay_ps;

        // responses and codes
        auto responses = dibit::extract(time_ps, frontend["vin"], pattern, tx.delay_ps, tx.ui_ps, settings);
        auto plan = codes::make_plan(responses, pattern, clocks, dac, timing, tx.preamble);
        codes::write_codes(option["--out"], plan);
        codes::write_sources(option["--spice"], plan);

        // summary
        const auto& even = plan.choice.even;
        const auto& odd = plan.choice.odd;
        figure("model_fit_rms_mv", 1e3 * responses.fit_rms);
        figure("model_fit_explained", responses.explained);
        figure("model_data_code", plan.data_code);
        figure("model_tau_even_ps", even.tau);
        figure("model_tau_odd_ps", odd.tau);
        figure("model_main_even_mv", 1e3 * even.cursors.main);
        figure("model_main_odd_mv", 1e3 * odd.cursors.main);
        figure("model_h1_even_mv", 1e3 * even.cursors.h1);
        figure("model_h1_odd_mv", 1e3 * odd.cursors.h1);
        figure("model_residual_even_mv", 1e3 * even.cursors.residual);
        figure("model_residual_odd_mv", 1e3 * odd.cursors.residual);
        for (const auto& s : plan.streams) {
            figure("model_threshold_p_" + s.name + "_mv", s.plus.threshold_mv);
            figure("model_threshold_m_" + s.name + "_mv", s.minus.threshold_mv);
        }
        figure("model_dac_limits", plan.at_limit());
        figure("model_eye_height_even_mv", 1e3 * even.eye.height());
        figure("model_eye_height_odd_mv", 1e3 * odd.eye.height());
        figure("model_eye_height_mv", 1e3 * plan.choice.height());
        if (plan.choice.height() <= 0) std::fprintf(stderr, "codes: note: no data code opens the conditioned eye\n");
        for (const auto& s : plan.streams) {
            if (s.plus.at_limit)
                std::fprintf(stderr, "codes: note: %s +h1 target %.1f mV is beyond the DAC table\n", s.name.c_str(),
                             s.target_p_mv);
            if (s.minus.at_limit)
                std::fprintf(stderr, "codes: note: %s -h1 target %.1f mV is beyond the DAC table\n", s.name.c_str(),
                             s.target_m_mv);
        }
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "codes: %s\n%s", error.what(), usage);
        return 1;
    }
}
