// ============================================================================
// clock_schedule.cpp  interpolator control schedule for the clock-network run
// ============================================================================
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../model/pi_code.hpp"

namespace {

struct Timing {
    double start_ps = 6000;   // code 0 held while the buffers' input coupling settles
    double update_ps = 250;   // between the two updates of one step
    double settle_ps = 750;   // after the last update of a step
    double window_ps = 1000;  // one period of the 1 GHz clock
    double edge_ps = 50;
};

struct Pin {
    std::string name;
    bool initial = false;
    bool level = false;
    std::vector<std::pair<double, bool>> changes;  // time, new level
};

double number(const char* text, const char* what) {
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !(value > 0)) throw std::invalid_argument(std::string("bad ") + what + ": " + text);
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

std::string level_text(bool level) { return level ? "{vdd}" : "0"; }

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc != 3 && argc != 5)
            throw std::invalid_argument("usage: clock_schedule SOURCES.sp WINDOWS.txt [settle_ps window_ps]");
        Timing timing;
        if (argc == 5) {
            timing.settle_ps = number(argv[3], "settle_ps");
            timing.window_ps = number(argv[4], "window_ps");
        }

        // controls of both mixers
        std::vector<Pin> pins = make_pins();
        std::vector<bool> start = levels(pi_code::controls(0));
        for (size_t k = 0; k < pins.size(); ++k) pins[k].initial = pins[k].level = start[k % start.size()];
        std::vector<std::pair<double, double>> windows;
        double settled = timing.start_ps;
        for (int code = 0; code < pi_code::codes; ++code) {
            if (code > 0) {
                auto steps = pi_code::step(code - 1, code);
                double time = windows.back().second;
                apply(pins, steps[0], time);
                apply(pins, steps[1], time + timing.update_ps);
                settled = time + timing.update_ps + timing.settle_ps;
            }
            windows.push_back({settled, settled + timing.window_ps});
        }

        // sources
        std::ofstream sources(argv[1]);
        if (!sources) throw std::runtime_error(std::string(argv[1]) + ": cannot write");
        sources << "* interpolator controls stepped through codes 0 to 63\n";
        sources << ".param schedule_stop=" << windows.back().second << "p\n";
        for (const Pin& pin : pins) {
            bool level = pin.initial;
            sources << "v" << pin.name << " " << pin.name << " 0 pwl(0 " << level_text(level);
            for (const auto& [time, next] : pin.changes) {
                sources << "\n+ " << time << "p " << level_text(level) << " " << time + timing.edge_ps << "p "
                        << level_text(next);
                level = next;
            }
            sources << ")\n";
        }
        if (!sources) throw std::runtime_error(std::string(argv[1]) + ": write failed");

        // measurement windows
        std::ofstream table(argv[2]);
        if (!table) throw std::runtime_error(std::string(argv[2]) + ": cannot write");
        table << "start_ps stop_ps code\n";
        for (size_t code = 0; code < windows.size(); ++code)
            table << windows[code].first << " " << windows[code].second << " " << code << "\n";
        if (!table) throw std::runtime_error(std::string(argv[2]) + ": write failed");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_schedule: %s\n", error.what());
        return 1;
    }
    return 0;
}
