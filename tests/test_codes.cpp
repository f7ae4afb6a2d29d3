// ============================================================================
// test_codes.cpp  phase code, thresholds and the codes program
// ============================================================================
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "../model/codes.hpp"
#include "check.hpp"

namespace {

namespace fs = std::filesystem;

const std::string cases = "tests/cases/codes/";
const double ui = 500;
const double delay = 1.25;
const double offset = 0.003;

// Triangles rising over 300 ps and falling over 800 ps, so that near the apex
// the only ISI is h1. The odd bits are weaker and peak 60 ps later.
double triangle(double tau, double apex, double height) {
    if (tau <= apex - 300 || tau >= apex + 800) return 0;
    return tau < apex ? height * (tau - apex + 300) / 300 : height * (apex + 800 - tau) / 800;
}
double even_pulse(double tau) { return triangle(tau, 1450, 0.15); }
double odd_pulse(double tau) { return triangle(tau, 1510, 0.10); }

void write_frontend(const fs::path& path, const std::vector<int>& bits) {
    std::ofstream out(path);
    out.precision(12);
    out << "time vin\n";
    for (double t = delay; t <= delay + ui * bits.size(); t += 2.5) {
        double v = offset;
        for (size_t n = 0; n < bits.size(); ++n) {
            double tau = t - delay - n * ui;
            if (tau < 0) break;
            v += (2 * bits[n] - 1) * (n % 2 ? odd_pulse(tau) : even_pulse(tau));
        }
        out << t * 1e-12 << " " << v << "\n";
    }
}

int run(const std::string& arguments, const fs::path& folder) {
    std::string command = "build/bin/codes " + arguments + " > " + (folder / "stdout").string() + " 2> " +
                          (folder / "stderr").string();
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::string text_of(const fs::path& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

}  // namespace

int main() {
    using namespace codes;

    // nearest DAC code, both signs and both columns
    auto dac = read_dac_table(cases + "dac_table.txt");
    CHECK(nearest_code(dac.plus, 32.3).code == 40 && !nearest_code(dac.plus, 32.3).at_limit);
    CHECK_NEAR(nearest_code(dac.plus, 32.3).threshold_mv, 32.0, 1e-9);
    CHECK(nearest_code(dac.plus, 30.25).code == 40);
    CHECK(nearest_code(dac.plus, -80.0).code == 9);
    CHECK(nearest_code(dac.minus, -80.0).code == 10);
    CHECK(nearest_code(dac.minus, -81.2).code == 10);
    CHECK(nearest_code(dac.minus, -82.0).code == 9);
    CHECK(nearest_code(dac.plus, 150).code == 63 && nearest_code(dac.plus, 150).at_limit);
    CHECK(nearest_code(dac.minus, -200).code == 0 && nearest_code(dac.minus, -200).at_limit);

    // sampling instant of each parity
    dibit::Responses r;
    r.step_ps = 5;
    r.first_ps = 0;
    r.pulse[0].assign(801, 0);
    r.pulse[1].assign(801, 0);
    r.pulse[0][290] = 1;  // even peak at 1450 ps
    r.pulse[1][302] = 1;  // odd peak at 1510 ps
    Timing timing{ui, delay, 0};
    CHECK_NEAR(sampled_tau(r, 0, 481.25, timing), 1480, 1e-9);
    CHECK_NEAR(sampled_tau(r, 1, 1011.25, timing), 1510, 1e-9);
    CHECK_NEAR(sampled_tau(r, 0, 1481.25, timing), 1480, 1e-9);
    timing.clock_ps = 1000 + 250;
    CHECK_NEAR(sampled_tau(r, 0, 481.25, timing), 1730, 1e-9);

    // worst path, both orders
    Evaluation e;
    e.even.eye = {0.3, 0.25};
    e.odd.eye = {0.2, 0.22};
    CHECK_NEAR(e.height(), 0.2, 1e-12);
    std::swap(e.even, e.odd);
    CHECK_NEAR(e.height(), 0.2, 1e-12);

    // inputs that must fail
    CHECK_THROWS(read_clock_table(cases + "clock_table_short.txt"));
    CHECK_THROWS(read_dac_table(cases + "dac_table_garbled.txt"));
    CHECK_THROWS(read_dac_table(cases + "clock_table.txt"));
    CHECK_THROWS(read_tx(cases + "tx_missing_key.txt"));
    CHECK_THROWS(read_bits(cases + "bits_garbled.txt"));
    CHECK_THROWS(read_bits(cases + "absent.txt"));

    // whole program on a synthetic front end
    fs::path folder = fs::temp_directory_path() / ("test_codes_" + std::to_string(getpid()));
    fs::create_directories(folder);
    auto bits = read_bits(cases + "bits.txt");
    write_frontend(folder / "frontend.dat", bits);
    auto arguments = [&](const std::string& bits_file, const std::string& tx_file, const std::string& dac_file,
                         const std::string& clock_file) {
        return "--frontend " + (folder / "frontend.dat").string() + " --bits " + cases + bits_file + " --tx " +
               cases + tx_file + " --dac " + cases + dac_file + " --clocks " + cases + clock_file + " --out " +
               (folder / "codes.txt").string() + " --spice " + (folder / "codes.sp").string();
    };
    const std::string good = arguments("bits.txt", "tx.txt", "dac_table.txt", "clock_table.txt");
    CHECK(run(good, folder) == 0);

    auto values = wave::read_values((folder / "codes.txt").string());
    auto value = [&](const std::string& key) { return values.count(key) ? values[key] : -1e9; };
    CHECK(values.size() == 3 + 16 + 4 + 2);
    CHECK(value("phase_code") == 18 && value("data_code") == 18 && value("edge_code") == 34);
    CHECK_NEAR(value("h1_even_mv"), 41.25, 0.01);
    CHECK_NEAR(value("h1_odd_mv"), 45.0, 0.01);
    CHECK(value("code_p_data_even") == 43 && value("code_m_data_even") == 21);
    CHECK(value("code_p_data_odd") == 44 && value("code_m_data_odd") == 20);
    CHECK(value("code_p_edge_even") == 38 && value("code_m_edge_even") == 26);
    CHECK(value("code_p_edge_odd") == 38 && value("code_m_edge_odd") == 27);
    CHECK_NEAR(value("threshold_p_data_even_mv"), 42.95, 1e-3);
    CHECK_NEAR(value("threshold_m_data_even_mv"), -39.35, 1e-3);
    CHECK_NEAR(value("threshold_m_edge_odd_mv"), -17.45, 1e-3);
    CHECK_NEAR(value("expected_clk0_ps"), 481.25, 1e-3);
    CHECK_NEAR(value("expected_clk180_ps"), 11.25, 1e-3);
    CHECK_NEAR(value("expected_clk90_ps"), 735.25, 1e-3);
    CHECK_NEAR(value("expected_clk270_ps"), 265.25, 1e-3);

    auto summary = wave::read_values((folder / "stdout").string());
    CHECK_NEAR(wave::need(summary, "model_eye_height_mv"), 200.0, 0.01);
    CHECK_NEAR(wave::need(summary, "model_eye_height_even_mv"), 288.75, 0.01);
    CHECK_NEAR(wave::need(summary, "model_main_odd_mv"), 100.0, 0.01);
    CHECK_NEAR(wave::need(summary, "model_tau_even_ps"), 1480, 1e-3);

    // control sources: data code 18 has cells 2..15 on Q and I inverted,
    // edge code 34 has cells 0..1 on Q and both phasors inverted
    std::string spice = text_of(folder / "codes.sp");
    size_t sources = 0;
    for (size_t at = spice.find("\nvctl_"); at != std::string::npos; at = spice.find("\nvctl_", at + 1)) ++sources;
    CHECK(sources == 2 * 18 + 8 * 6 + 3);
    for (const char* line : {"vctl_cell_data_1 cell_data_1 0 dc 0\n", "vctl_cell_data_2 cell_data_2 0 dc {vdd}\n",
                             "vctl_sign_i_data sign_i_data 0 dc {vdd}\n", "vctl_sign_q_data sign_q_data 0 dc 0\n",
                             "vctl_cell_edge_1 cell_edge_1 0 dc {vdd}\n", "vctl_cell_edge_2 cell_edge_2 0 dc 0\n",
                             "vctl_sign_q_edge sign_q_edge 0 dc {vdd}\n",
                             "vctl_code_p_data_even_2 code_p_data_even_2 0 dc 0\n",
                             "vctl_code_p_data_even_5 code_p_data_even_5 0 dc {vdd}\n",
                             "vctl_code_m_edge_odd_0 code_m_edge_odd_0 0 dc {vdd}\n",
                             "vctl_cal_short cal_short 0 dc 0\n", "vctl_force_en force_en 0 dc 0\n"})
        CHECK(spice.find(line) != std::string::npos);

    // the program fails on each bad input, with a message
    const std::string bad_inputs[] = {
        arguments("bits_garbled.txt", "tx.txt", "dac_table.txt", "clock_table.txt"),
        arguments("bits.txt", "tx_missing_key.txt", "dac_table.txt", "clock_table.txt"),
        arguments("bits.txt", "tx_wrong_count.txt", "dac_table.txt", "clock_table.txt"),
        arguments("bits.txt", "tx.txt", "dac_table_garbled.txt", "clock_table.txt"),
        arguments("bits.txt", "tx.txt", "dac_table.txt", "clock_table_short.txt"),
        arguments("bits.txt", "tx.txt", "dac_table.txt", "absent.txt"),
        good + " --clock-ps 1e",
        good + " --shift 3",
        "--frontend " + (folder / "frontend.dat").string(),
    };
    for (const auto& arguments_bad : bad_inputs) {
        CHECK(run(arguments_bad, folder) != 0);
        CHECK(!text_of(folder / "stderr").empty());
    }
    std::ofstream(folder / "frontend.dat") << "time vin\n0 0.1\n1e-12 nan\n";
    CHECK(run(good, folder) != 0);

    fs::remove_all(folder);
    return check::summary("codes");
}
