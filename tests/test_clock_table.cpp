// ============================================================================
// test_clock_table.cpp  code-to-time table on synthetic clock runs
// ============================================================================
#include "../meas/lane.hpp"
#include "check.hpp"

#include <cstdlib>
#include <functional>
#include <sys/stat.h>

namespace {

const double vdd = 1.8;
const std::string scratch = "build/tests/clock/";

// ---------------------------------------------------------------- synthetic run
// Times in ps. ck_ref rises through 1.0 V at 48 + 1000 k. Code c is applied
// over [2000 + 3000 c, 5000 + 3000 c) and measured over its last two periods.
double segment_start(int code) { return 2000 + 3000.0 * code; }

struct Clock {
    std::vector<double> rises;
    double high_time = 450, ramp = 20, low = 0, high = vdd;

    double operator()(double t) const {
        auto it = std::upper_bound(rises.begin(), rises.end(), t + ramp / 2);
        if (it == rises.begin()) return low;
        double rise = *(it - 1), fall = rise + high_time;
        if (t < rise + ramp / 2) return low + (high - low) * (t - rise + ramp / 2) / ramp;
        if (t < fall - ramp / 2) return high;
        if (t < fall + ramp / 2) return high - (high - low) * (t - fall + ramp / 2) / ramp;
        return low;
    }
};

// delay of the pin after ck_ref at each code, alternately +- jitter
Clock pin(const std::function<double(int)>& delay, double jitter = 0, int silent_code = -1) {
    Clock clock;
    for (int k = 0; k < 197; ++k) {
        double reference = 48 + 1000.0 * k;
        int code = static_cast<int>(std::floor((reference - 2000) / 3000));
        if (code < 0) code = 0;
        if (code > 63) code = 63;
        if (code == silent_code) continue;
        clock.rises.push_back(reference + lane::wrap(delay(code), 1000) + (k % 2 ? jitter : -jitter));
    }
    return clock;
}

struct Run {
    std::function<double(int)> clk0 = [](int c) { return 100 + 15.625 * c; };
    std::function<double(int)> clk90 = [](int c) { return 349 + 15.625 * c + (c == 20 ? -20 : 0); };
    std::function<double(int)> clk180 = [](int c) { return 602 + 15.625 * c; };
    std::function<double(int)> clk270 = [](int c) { return 998 + 15.625 * c; };
    int silent_code = -1;  // clk180 stopped over this code
    bool invert_clk0 = false;
    bool invert_ck_ref = false;
    double ck_ref_period = 1000;
    double lag = 0;          // added at every code but the held one
    bool hold_last = false;  // the code 63 segment holds code 62 instead
};

wave::Table record(const Run& run) {
    Clock reference;
    reference.high_time = 500;
    reference.ramp = 100;
    reference.low = 0.8;
    reference.high = 1.2;
    for (int k = 0; k < 197; ++k) reference.rises.push_back(48 + run.ck_ref_period * k);
    auto late = [&run](const std::function<double(int)>& delay) {
        return std::function<double(int)>([delay, run](int c) {
            return run.hold_last && c == 63 ? delay(62) : delay(c) + run.lag;
        });
    };
    std::array<Clock, 4> clocks = {pin(late(run.clk0)), pin(late(run.clk90)),
                                   pin(late(run.clk180), 0, run.silent_code), pin(late(run.clk270), 4)};

    wave::Table table;
    table.names = {"time", "ck_ref", "clk0", "clk90", "clk180", "clk270"};
    table.columns.resize(table.names.size());
    for (double t = 0; t <= 197000; t += 10) {
        table.columns[0].push_back(t * 1e-12);
        double r = reference(t);
        table.columns[1].push_back(run.invert_ck_ref ? 2.0 - r : r);
        for (int p = 0; p < 4; ++p) {
            double v = clocks[p](t);
            table.columns[2 + p].push_back(p == 0 && run.invert_clk0 ? vdd - v : v);
        }
    }
    return table;
}

std::vector<lane::Window> windows(int stride = 1) {
    std::vector<lane::Window> result;
    for (int code = 0; code < lane::codes; code += stride)
        result.push_back({segment_start(code) + 1000, segment_start(code) + 3000, code});
    return result;
}

std::string write(const std::string& name, const std::string& text) {
    std::string path = scratch + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file) {
        std::fputs(text.c_str(), file);
        std::fclose(file);
    }
    return path;
}

std::string schedule_text(const std::string& header, int skip = -1, int twice = -1, int stride = 1) {
    std::string text = header + "\n";
    char line[80];
    for (int code = 0; code < lane::codes; code += stride) {
        if (code == skip) continue;
        for (int copy = 0; copy < (code == twice ? 2 : 1); ++copy) {
            std::snprintf(line, sizeof line, "%.1f %.1f %d\n", segment_start(code) + 1000, segment_start(code) + 3000,
                          code);
            text += line;
        }
    }
    return text;
}

std::string message(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// rows of a written table checked against the run, -1 on a bad line
int table_rows(const std::string& path, const Run& run, int& notes, double& error) {
    std::ifstream written(path);
    std::string line, header;
    std::getline(written, header);
    std::istringstream names(header);
    std::vector<std::string> columns;
    for (std::string name; names >> name;) columns.push_back(name);
    if (columns != std::vector<std::string>{"code", "clk0_ps", "clk180_ps", "clk90_ps", "clk270_ps"}) return -1;
    int rows = 0;
    notes = 0;
    error = 0;
    while (std::getline(written, line)) {
        if (line.rfind("# note:", 0) == 0) {
            ++notes;
            continue;
        }
        if (line.rfind("#", 0) == 0) continue;
        std::istringstream fields(line);
        int code = -1;
        double clk0 = 0, clk180 = 0, clk90 = 0, clk270 = 0;
        if (!(fields >> code >> clk0 >> clk180 >> clk90 >> clk270) || code != rows) return -1;
        error = std::max({error, std::fabs(clk0 - run.clk0(code)), std::fabs(clk180 - run.clk180(code)),
                          std::fabs(clk90 - run.clk90(code)), std::fabs(clk270 - run.clk270(code))});
        ++rows;
    }
    return rows;
}

bool has_note(const lane::ClockTable& table, const std::string& words) {
    for (const auto& note : table.notes)
        if (note.find(words) != std::string::npos) return true;
    return false;
}

}  // namespace

int main() {
    mkdir(scratch.c_str(), 0755);
    Run run;

    // ---------------------------------------------------------------- known table
    auto table = lane::measure_clock_table(record(run), windows(), vdd);
    double worst = 0;
    for (int code = 0; code < lane::codes; ++code)
        for (int p = 0; p < 4; ++p) {
            std::array<std::function<double(int)>, 4> delay = {run.clk0, run.clk90, run.clk180, run.clk270};
            worst = std::max(worst, std::fabs(table.ps[code][p] - delay[p](code)));
        }
    CHECK(worst < 1e-6);
    CHECK_NEAR(table.ps[0][3], 998.0, 1e-6);
    CHECK_NEAR(table.ps[63][0], 1084.375, 1e-6);
    CHECK(has_note(table, "clk90 does not advance from code 19 to 20"));
    CHECK(table.notes.size() == 1);
    lane::write_clock_table(scratch + "direct.txt", table);
    int notes = 0;
    double error = 0;
    CHECK(table_rows(scratch + "direct.txt", run, notes, error) == 64);
    CHECK(notes == 1);
    CHECK(error < 1e-3);

    // every second code measured, the others on straight lines
    Run bent = run;
    bent.clk90 = [](int c) { return 349 + 15.625 * c; };
    bent.clk0 = [](int c) { return 100 + 15.625 * c + (c % 2 ? 6 : 0); };
    auto half = lane::measure_clock_table(record(bent), windows(2), vdd);
    CHECK(half.measured.size() == 32 && half.notes.empty());
    CHECK_NEAR(half.ps[20][0], 100 + 15.625 * 20, 1e-6);
    CHECK_NEAR(half.ps[21][0], 100 + 15.625 * 21, 1e-6);
    CHECK_NEAR(half.ps[63][0], 100 + 15.625 * 63, 1e-6);
    CHECK_NEAR(half.ps[63][2], 602 + 15.625 * 63, 1e-6);
    CHECK_NEAR(half.ps[1][1], 349 + 15.625, 1e-6);
    auto quarter = lane::measure_clock_table(record(bent), windows(4), vdd);
    CHECK_NEAR(quarter.ps[6][3], 998 + 15.625 * 6, 1e-6);
    auto uneven = windows(2);
    std::swap(uneven[3].code, uneven[4].code);
    CHECK_THROWS(lane::measure_clock_table(record(bent), uneven, vdd));

    // lag after each move taken off by the held window
    Run lagging = bent;
    lagging.lag = 3;
    lagging.hold_last = true;
    lane::Window held{segment_start(63) + 1000, segment_start(63) + 3000, 62};
    auto corrected = lane::measure_clock_table(record(lagging), windows(2), vdd, &held);
    CHECK_NEAR(corrected.lag_ps[0], 3, 1e-6);
    CHECK_NEAR(corrected.lag_ps[3], 3, 1e-6);
    CHECK_NEAR(corrected.ps[20][0], 100 + 15.625 * 20, 1e-6);
    CHECK_NEAR(corrected.ps[33][2], 602 + 15.625 * 33, 1e-6);
    auto uncorrected = lane::measure_clock_table(record(lagging), windows(2), vdd);
    CHECK_NEAR(uncorrected.ps[20][0], 103 + 15.625 * 20, 1e-6);
    lagging.lag = -3;
    corrected = lane::measure_clock_table(record(lagging), windows(2), vdd, &held);
    CHECK_NEAR(corrected.lag_ps[1], -3, 1e-6);
    CHECK_NEAR(corrected.ps[40][1], 349 + 15.625 * 40, 1e-6);
    lagging.lag = 40;
    CHECK_THROWS(lane::measure_clock_table(record(lagging), windows(2), vdd, &held));
    lane::Window wrong_code = held;
    wrong_code.code = 60;
    CHECK_THROWS(lane::measure_clock_table(record(lagging), windows(2), vdd, &wrong_code));
    lane::Window early_hold{segment_start(10), segment_start(10) + 2000, 62};
    CHECK_THROWS(lane::measure_clock_table(record(lagging), windows(2), vdd, &early_hold));

    // rising edges of both clocks, not falling
    Run inverted = run;
    inverted.invert_clk0 = true;
    auto other = lane::measure_clock_table(record(inverted), windows(), vdd);
    CHECK_NEAR(other.ps[0][0], 550.0, 1e-6);
    Run reference_inverted = run;
    reference_inverted.invert_ck_ref = true;
    other = lane::measure_clock_table(record(reference_inverted), windows(), vdd);
    CHECK_NEAR(other.ps[0][0], 600.0, 1e-6);

    // ---------------------------------------------------------------- broken runs
    Run silent = run;
    silent.silent_code = 30;
    CHECK(message([&] { lane::measure_clock_table(record(silent), windows(), vdd); }) ==
          "code 30: no clk180 crossing in its window");

    Run jump = run;
    jump.clk0 = [](int c) { return 100 + 15.625 * c + (c >= 40 ? 400 : 0); };
    CHECK_THROWS(lane::measure_clock_table(record(jump), windows(), vdd));

    Run stuck = run;
    stuck.clk90 = [](int) { return 349.0; };
    CHECK_THROWS(lane::measure_clock_table(record(stuck), windows(), vdd));

    Run twice = run;
    twice.clk270 = [](int c) { return 998 + 31.25 * c; };
    CHECK_THROWS(lane::measure_clock_table(record(twice), windows(), vdd));

    Run slow = run;
    slow.ck_ref_period = 1020;
    CHECK(message([&] { lane::measure_clock_table(record(slow), windows(), vdd); }).find("ck_ref period") == 0);

    auto missing = record(run);
    missing.names.back() = "clk270x";
    CHECK_THROWS(lane::measure_clock_table(missing, windows(), vdd));
    auto short_schedule = windows();
    short_schedule.pop_back();
    CHECK_THROWS(lane::measure_clock_table(record(run), short_schedule, vdd));
    auto late = windows();
    late.back().stop_ps = 300000;
    CHECK_THROWS(lane::measure_clock_table(record(run), late, vdd));

    // ---------------------------------------------------------------- schedule files
    auto schedule = lane::read_schedule(write("schedule.txt", schedule_text("start_ps stop_ps code")));
    CHECK(schedule.size() == 64);
    CHECK_NEAR(schedule[63].start_ps, segment_start(63) + 1000, 1e-9);
    CHECK_THROWS(lane::read_schedule(write("bad_header.txt", schedule_text("code start_ps end_ps"))));
    CHECK_THROWS(lane::read_schedule(write("skip.txt", schedule_text("start_ps stop_ps code", 17))));
    CHECK_THROWS(lane::read_schedule(write("twice.txt", schedule_text("start_ps stop_ps code", -1, 5))));
    CHECK_THROWS(lane::read_schedule(write("field.txt", schedule_text("start_ps stop_ps code") + "1 2 3 4\n")));
    CHECK_THROWS(lane::read_schedule(write("fraction.txt", "start_ps stop_ps code\n1000 3000 2.5\n")));
    CHECK_THROWS(lane::read_schedule(write("word.txt", "start_ps stop_ps code\n1000 3000ps 2\n")));
    CHECK_THROWS(lane::read_schedule(write("range.txt", "start_ps stop_ps code\n1000 3000 64\n")));
    CHECK_THROWS(lane::read_schedule(write("empty.txt", "")));
    CHECK_THROWS(lane::read_schedule(scratch + "no_such_file.txt"));
    auto every_second = lane::read_schedule(write("second.txt", schedule_text("start_ps stop_ps code", -1, -1, 2)));
    CHECK(every_second.size() == 32 && every_second[31].code == 62);
    CHECK_THROWS(lane::read_schedule(write("second_skip.txt", schedule_text("start_ps stop_ps code", 18, -1, 2))));
    CHECK_THROWS(lane::read_schedule(write("odd.txt", "start_ps stop_ps code\n1000 3000 1\n")));

    // ---------------------------------------------------------------- command line
    {
        auto wave_table = record(run);
        std::FILE* file = std::fopen((scratch + "clock.dat").c_str(), "w");
        std::fprintf(file, " time ck_ref clk0 clk90 clk180 clk270\n");
        for (size_t r = 0; r < wave_table.rows(); ++r) {
            std::fprintf(file, " %.9e", wave_table.columns[0][r]);
            for (size_t c = 1; c < wave_table.names.size(); ++c) std::fprintf(file, " %.6e", wave_table.columns[c][r]);
            std::fprintf(file, "\n");
        }
        std::fclose(file);
    }
    write("hold.txt", "start_ps stop_ps code\n194000 196000 63\n");
    write("hold_two.txt", "start_ps stop_ps code\n193000 194000 63\n190000 191000 62\n");
    std::string tool = "build/bin/clock_table --wave " + scratch + "clock.dat --schedule " + scratch +
                       "schedule.txt --hold " + scratch + "hold.txt --out " + scratch + "clock_table.txt";
    std::string quiet = " 2> " + scratch + "stderr.txt";
    std::remove((scratch + "clock_table.txt").c_str());
    CHECK(std::system((tool + " --vdd 1.8" + quiet).c_str()) == 0);

    CHECK(table_rows(scratch + "clock_table.txt", run, notes, error) == 64);
    CHECK(notes == 1);
    CHECK(error < 0.001);

    CHECK(std::system((tool + quiet).c_str()) != 0);
    CHECK(std::system((tool + " --vdd" + quiet).c_str()) != 0);
    std::string bad = "build/bin/clock_table --wave " + scratch + "clock.dat --schedule " + scratch +
                      "bad_header.txt --hold " + scratch + "hold.txt --out " + scratch + "bad_table.txt --vdd 1.8";
    CHECK(std::system((bad + quiet).c_str()) != 0);
    std::string two = "build/bin/clock_table --wave " + scratch + "clock.dat --schedule " + scratch +
                      "schedule.txt --hold " + scratch + "hold_two.txt --out " + scratch + "bad_table.txt --vdd 1.8";
    CHECK(std::system((two + quiet).c_str()) != 0);

    return check::summary("clock_table");
}
