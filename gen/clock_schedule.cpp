// ============================================================================
// clock_schedule.cpp  interpolator control schedule for the clock-network run
// ============================================================================
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "../model/pi_code.hpp"

namespace {

const char* const usage =
    "usage: clock_schedule --sources SOURCES.sp --windows WINDOWS.txt --hold HOLD.txt [options]\n"
    "  --stride N        measure every Nth code, 1, 2 or 4 (2)\n"
    "  --start-ps PS     last code held from power-up (8000)\n"
    "  --settle-ps PS    after each move (1000)\n"
    "  --window-ps PS    measurement window, whole clock periods (1000)\n"
    "  --hold-ps PS      last code held after the sweep before its second window (5000)\n"
    "  --edge-ps PS      control source edge (30)\n";

struct Timing {
    int stride = 2;
    double start_ps = 8000;
    double settle_ps = 1000;
    double window_ps = 1000;
    double hold_ps = 5000;
    double edge_ps = 30;
};

struct Pin {
    std::string name;
    bool initial = false;
    bool level = false;
    std::vector<std::pair<double, bool>> changes;  // time, new level
};

double number(const std::string& option, const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !(value > 0) || value > 1e7)
        throw std::invalid_argument(option + ": '" + text + "' is not a positive number");
    return value;
}

std::vector<bool> levels(const pi_code::Controls& controls) {
    std::vector<bool> result(controls.cell.begin(), controls.cell.end());
    result.push_back(controls.sign_i);
    result.push_back(controls.sign_q);
    return result;
}

// Both mixers take the same setting; pins hold the data mixer's then the edge mixer's.
void apply(std::vector<Pin>& pins, const pi_code::Controls& controls, double time) {
    std::vector<bool> next = levels(controls);
    for (size_t k = 0; k < pins.size(); ++k) {
        Pin& pin = pins[k];
        bool level = next[k % next.size()];
        if (pin.level == level) continue;
        pin.level = level;
        pin.changes.push_back({time, level});
    }
}

std::vector<Pin> make_pins() {
    std::vector<Pin> pins;
    auto add = [&pins](const std::string& name) {
        pins.emplace_back();
        pins.back().name = name;
    };
    for (std::string mixer : {"data", "edge"}) {
        for (int k = 0; k < pi_code::cells; ++k) add("cell_" + mixer + "_" + std::to_string(k));
        add("sign_i_" + mixer);
        add("sign_q_" + mixer);
    }
    return pins;
}

// The deck drives each pin through an inverter, so the source carries the
// complement.
std::string source_level(bool pin_level) { return pin_level ? "0" : "{vdd}"; }

}  // namespace

int main(int argc, char** argv) {
    try {
        // options
        std::map<std::string, std::string> option;
        for (int i = 1; i < argc; i += 2) {
            std::string key = argv[i];
            if (i + 1 >= argc) throw std::invalid_argument(key + " needs a value");
            if (option.count(key)) throw std::invalid_argument(key + " given twice");
            option[key] = argv[i + 1];
        }
        Timing timing;
        for (const auto& [key, value] : option) {
            if (key == "--sources" || key == "--windows" || key == "--hold") continue;
            double x = number(key, value);
            if (key == "--stride") {
                if (x != 1 && x != 2 && x != 4) throw std::invalid_argument("--stride must be 1, 2 or 4");
                timing.stride = static_cast<int>(x);
            } else if (key == "--start-ps") timing.start_ps = x;
            else if (key == "--settle-ps") timing.settle_ps = x;
            else if (key == "--hold-ps") timing.hold_ps = x;
            else if (key == "--window-ps") timing.window_ps = x;
            else if (key == "--edge-ps") timing.edge_ps = x;
            else throw std::invalid_argument("unknown option " + key);
        }
        if (!option.count("--sources") || !option.count("--windows") || !option.count("--hold"))
            throw std::invalid_argument("--sources, --windows and --hold are required");
        if (timing.edge_ps >= timing.settle_ps) throw std::invalid_argument("--edge-ps must be below --settle-ps");
        const double update_ps = 100;
        if (2 * timing.stride * update_ps + timing.edge_ps >= timing.settle_ps)
            throw std::invalid_argument("--settle-ps must leave room for the one-toggle updates of a move");

        // Both mixers start at the last code, so that every measured code is
        // reached by the same move of stride codes, in one update. The
        // network settles slowly after a move, so each window lies late by
        // about the same amount; the second window of the last code, after a
        // long hold, gives that lag to the table.
        const int last = pi_code::codes - timing.stride;
        std::vector<Pin> pins = make_pins();
        std::vector<bool> start = levels(pi_code::controls(last));
        for (size_t k = 0; k < pins.size(); ++k) pins[k].initial = pins[k].level = start[k % start.size()];
        std::vector<std::pair<double, int>> windows;  // start, code
        // A move of stride codes passes through the registers' one-toggle
        // settings, 100 ps apart, as the logic steps them. Applied at once, the
        // step from 30 to 32 flipped sign_q while two cells were still on Q,
        // and at ss_hot clk180 stalled through the window of code 32.
        double time = timing.start_ps;
        int from = last;
        for (int code = 0; code < pi_code::codes; code += timing.stride) {
            double update = time;
            for (int c = from; c != code; c = pi_code::wrap(c + 1)) {
                for (const auto& setting : pi_code::step(c, pi_code::wrap(c + 1))) {
                    apply(pins, setting, update);
                    update += update_ps;
                }
            }
            from = code;
            windows.push_back({time + timing.settle_ps, code});
            time += timing.settle_ps + timing.window_ps;
        }
        double hold = time + timing.hold_ps;
        double stop = hold + timing.window_ps;

        // sources
        std::ofstream sources(option["--sources"]);
        if (!sources) throw std::runtime_error(option["--sources"] + ": cannot write");
        sources << "* interpolator control sources written by clock_schedule, inverted by the deck's drivers\n";
        sources << ".param schedule_stop=" << stop << "p\n";
        for (const Pin& pin : pins) {
            bool level = pin.initial;
            sources << "v" << pin.name << " " << pin.name << "_b 0 pwl(0 " << source_level(level);
            for (const auto& [time, next] : pin.changes) {
                sources << "\n+ " << time << "p " << source_level(level) << " " << time + timing.edge_ps << "p "
                        << source_level(next);
                level = next;
            }
            sources << ")\n";
        }
        sources.close();
        if (!sources) throw std::runtime_error(option["--sources"] + ": write failed");

        // measurement windows
        std::ofstream table(option["--windows"]);
        if (!table) throw std::runtime_error(option["--windows"] + ": cannot write");
        table << "start_ps stop_ps code\n";
        for (const auto& [begin, code] : windows) table << begin << " " << begin + timing.window_ps << " " << code << "\n";
        table.close();
        if (!table) throw std::runtime_error(option["--windows"] + ": write failed");

        std::ofstream held(option["--hold"]);
        if (!held) throw std::runtime_error(option["--hold"] + ": cannot write");
        held << "start_ps stop_ps code\n" << hold << " " << stop << " " << last << "\n";
        held.close();
        if (!held) throw std::runtime_error(option["--hold"] + ": write failed");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_schedule: %s\n%s", error.what(), usage);
        return 1;
    }
    return 0;
}
