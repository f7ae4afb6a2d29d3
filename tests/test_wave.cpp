// ============================================================================
// test_wave.cpp  waveform reader and crossing finder
// ============================================================================
#include "../meas/wave.hpp"
#include "check.hpp"

#include <cstdio>
#include <fstream>

static std::string write(const std::string& name, const std::string& text) {
    std::string path = "build/tests/" + name;
    std::ofstream(path) << text;
    return path;
}

int main() {
    // known table
    auto path = write("wave_good.dat", " time v(a) diff\n 0 0 1\n 1e-9 1 -1\n 2e-9 0.5 2\n");
    auto table = wave::read(path);
    CHECK(table.rows() == 3);
    CHECK_NEAR(table["diff"][2], 2.0, 1e-12);
    CHECK_NEAR(wave::at(table["time"], table["v(a)"], 0.5e-9), 0.5, 1e-12);
    CHECK_THROWS(table["v(b)"]);
    CHECK_THROWS(wave::at(table["time"], table["v(a)"], 3e-9));

    // rising and falling crossings are told apart
    std::vector<double> time = {0, 1, 2, 3, 4}, v = {0, 1, 0, 1, 0};
    auto rising = wave::crossings(time, v, 0.25, wave::Edge::rising);
    auto falling = wave::crossings(time, v, 0.25, wave::Edge::falling);
    CHECK(rising.size() == 2 && falling.size() == 2);
    CHECK_NEAR(rising[0], 0.25, 1e-12);
    CHECK_NEAR(falling[0], 1.75, 1e-12);
    CHECK(wave::crossings(time, v, 0.25, wave::Edge::either).size() == 4);

    // another scale
    auto sweep = wave::read(write("wave_sweep.dat", "frequency re\n0 1\n1e9 0.5\n"), "frequency");
    CHECK_NEAR(sweep["re"][1], 0.5, 1e-12);
    CHECK_THROWS(wave::read(write("wave_sweep_time.dat", "frequency re\n0 1\n1e9 0.5\n")));

    // garbled and missing input
    CHECK_THROWS(wave::read("build/tests/no_such_file.dat"));
    CHECK_THROWS(wave::read(write("wave_empty.dat", "")));
    CHECK_THROWS(wave::read(write("wave_ragged.dat", "time a\n0 1\n1e-9\n")));
    CHECK_THROWS(wave::read(write("wave_text.dat", "time a\n0 1\n1e-9 nan\n")));
    CHECK_THROWS(wave::read(write("wave_word.dat", "time a\n0 1\n1e-9 1.2x\n")));
    CHECK_THROWS(wave::read(write("wave_noheader.dat", "0 1\n1e-9 2\n")));
    CHECK_THROWS(wave::read(write("wave_backwards.dat", "time a\n1 1\n0 2\n")));

    // key = value files
    auto values = wave::read_values(write("values_good.txt", "* codes\nphase = 12\nshift = -3.5 # mV\n"));
    CHECK_NEAR(wave::need(values, "shift"), -3.5, 1e-12);
    CHECK_THROWS(wave::need(values, "other"));
    CHECK_THROWS(wave::read_values(write("values_bad.txt", "phase 12\n")));
    CHECK_THROWS(wave::read_values(write("values_word.txt", "phase = twelve\n")));

    return check::summary("wave");
}
