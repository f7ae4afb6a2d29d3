// ============================================================================
// test_txgen.cpp  transmitter bits, levels, edges and options
// ============================================================================
#include "../meas/wave.hpp"
#include "check.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

// Runs build/bin/txgen into a fresh folder and returns its exit status.
int run(const std::string& folder, const std::string& arguments) {
    std::string dir = "build/tests/" + folder;
    std::filesystem::remove_all(dir);
    std::filesystem::create_directories(dir);
    std::string command = "build/bin/txgen --dir " + dir + " " + arguments + " > " + dir + "/log.txt 2>&1";
    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status)) return -1;
    return WEXITSTATUS(status);
}

std::string bits_of(const std::string& folder) {
    std::ifstream in("build/tests/" + folder + "/bits.txt");
    std::string line;
    std::getline(in, line);
    return line;
}

struct Pwl {
    std::vector<double> time, value;
};

Pwl read_pwl(const std::string& folder, const std::string& name) {
    Pwl pwl;
    std::ifstream in("build/tests/" + folder + "/" + name);
    for (double t, v; in >> t >> v;) {
        pwl.time.push_back(t * 1e12);
        pwl.value.push_back(v);
    }
    return pwl;
}

// points of one inline source in tx_pwl.sp, times in ps
Pwl read_inline(const std::string& folder, const std::string& source) {
    std::ifstream in("build/tests/" + folder + "/tx_pwl.sp");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    Pwl pwl;
    auto start = text.find(source + " ");
    if (start == std::string::npos) return pwl;
    start = text.find("pwl(", start);
    auto stop = text.find(')', start);
    std::string body = text.substr(start + 4, stop - start - 4);
    for (char& c : body)
        if (c == '+' || c == '\n') c = ' ';
    std::istringstream fields(body);
    for (std::string t, v; fields >> t >> v;) {
        double scale = t.back() == 'p' ? 1 : 1e12;
        if (t.back() == 'p') t.pop_back();
        pwl.time.push_back(std::stod(t) * scale);
        pwl.value.push_back(std::stod(v));
    }
    return pwl;
}

double at(const Pwl& pwl, double t_ps) { return wave::at(pwl.time, pwl.value, t_ps); }

std::string write_pattern(const std::string& name, const std::string& text) {
    std::filesystem::create_directories("build/tests");
    std::string path = "build/tests/" + name;
    std::ofstream(path) << text;
    return path;
}

int longest_run(const std::string& bits, char c) {
    int best = 0, run = 0;
    for (char b : bits) {
        run = b == c ? run + 1 : 0;
        best = std::max(best, run);
    }
    return best;
}

}  // namespace

int main() {
    // PRBS7 from the all-ones seed
    CHECK(run("txgen_prbs", "--delay-ps 0 --bits 254") == 0);
    std::string bits = bits_of("txgen_prbs");
    CHECK(bits.size() == 254);
    CHECK(bits.substr(0, 16) == "0000001000001100");
    CHECK(bits.substr(0, 29) == "00000010000011000010100011110");
    bool repeats = bits.size() == 254;
    for (size_t n = 0; repeats && n < 127; ++n) repeats = bits[n] == bits[n + 127];
    CHECK(repeats);
    std::string period = bits.substr(0, 127);
    CHECK(std::count(period.begin(), period.end(), '1') == 64);
    CHECK(longest_run(period + period, '1') == 7);
    CHECK(longest_run(period + period, '0') == 6);

    // another seed gives the same sequence, shifted
    CHECK(run("txgen_seed", "--delay-ps 0 --seed 0x15") == 0);
    std::string shifted = bits_of("txgen_seed");
    CHECK(shifted.size() == 127 && shifted != period);
    CHECK((period + period).find(shifted) != std::string::npos);

    // record of the run
    CHECK(run("txgen_record", "--delay-ps 123.5 --preamble 80") == 0);
    auto record = wave::read_values("build/tests/txgen_record/tx.txt");
    CHECK_NEAR(wave::need(record, "ui_ps"), 500, 1e-9);
    CHECK_NEAR(wave::need(record, "delay_ps"), 123.5, 1e-9);
    CHECK_NEAR(wave::need(record, "bits"), 207, 1e-9);
    CHECK_NEAR(wave::need(record, "preamble"), 80, 1e-9);
    CHECK_NEAR(wave::need(record, "edge_ps"), 30, 1e-9);
    CHECK_NEAR(wave::need(record, "swing_mvppd"), 800, 1e-9);
    CHECK_NEAR(wave::need(record, "vcm_v"), 1.08, 1e-9);
    CHECK(bits_of("txgen_record").size() == 207);

    // levels and edges of a known pattern
    std::string pattern = write_pattern("txgen_0110.txt", "01\n10\n");
    CHECK(run("txgen_levels", "--delay-ps 100 --pattern " + pattern) == 0);
    CHECK(bits_of("txgen_levels") == "0110");
    Pwl p = read_pwl("txgen_levels", "tx_p.pwl"), n = read_pwl("txgen_levels", "tx_n.pwl");
    CHECK(p.time.size() == 6 && n.time.size() == 6);
    CHECK_NEAR(at(p, 0), 0.68, 1e-9);
    CHECK_NEAR(at(p, 350), 0.68, 1e-9);
    CHECK_NEAR(at(p, 585), 0.68, 1e-9);
    CHECK_NEAR(at(p, 600), 1.08, 1e-9);
    CHECK_NEAR(at(p, 603), 1.08 + 0.8 * 3 / 30, 1e-9);
    CHECK_NEAR(at(p, 615), 1.48, 1e-9);
    CHECK_NEAR(at(p, 850), 1.48, 1e-9);
    CHECK_NEAR(at(p, 1585), 1.48, 1e-9);
    CHECK_NEAR(at(p, 1600), 1.08, 1e-9);
    CHECK_NEAR(at(p, 1615), 0.68, 1e-9);
    CHECK_NEAR(at(p, 1e6), 0.68, 1e-9);
    CHECK_NEAR(at(n, 350), 1.48, 1e-9);
    CHECK_NEAR(at(n, 850), 0.68, 1e-9);
    bool balanced = true;
    for (double t = 0; t < 2500; t += 1) balanced = balanced && std::fabs(at(p, t) + at(n, t) - 2.16) < 1e-9;
    CHECK(balanced);

    // inline sources for the decks hold the same points, the last level held on
    Pwl inline_p = read_inline("txgen_levels", "vp"), inline_n = read_inline("txgen_levels", "vn");
    CHECK(inline_p.time.size() == 5 && inline_n.time.size() == 5);
    bool same = inline_p.time.size() == 5;
    for (size_t i = 0; same && i < 5; ++i)
        same = std::fabs(inline_p.time[i] - p.time[i]) < 1e-6 && std::fabs(inline_p.value[i] - p.value[i]) < 1e-9 &&
               std::fabs(inline_n.value[i] - n.value[i]) < 1e-9;
    CHECK(same);

    // swing and common mode options
    CHECK(run("txgen_swing", "--delay-ps 100 --swing-mvppd 400 --vcm 0.9 --pattern " + pattern) == 0);
    Pwl small = read_pwl("txgen_swing", "tx_p.pwl");
    CHECK_NEAR(at(small, 350), 0.7, 1e-9);
    CHECK_NEAR(at(small, 850), 1.1, 1e-9);

    // duty-cycle distortion: even bits 20 ps longer, odd bits 20 ps shorter
    std::string clock = write_pattern("txgen_clock.txt", "01");
    CHECK(run("txgen_dcd", "--delay-ps 0 --dcd-ps 40 --bits 8 --pattern " + clock) == 0);
    Pwl dcd = read_pwl("txgen_dcd", "tx_p.pwl");
    auto edges = wave::crossings(dcd.time, dcd.value, 1.08, wave::Edge::either);
    CHECK(edges.size() == 7);
    if (edges.size() == 7) {
        CHECK_NEAR(edges[0], 520, 1e-6);
        CHECK_NEAR(edges[1], 1000, 1e-6);
        CHECK_NEAR(edges[2], 1520, 1e-6);
        CHECK_NEAR(edges[6], 3520, 1e-6);
    }

    // ppm offset stretches every bit
    CHECK(run("txgen_ppm", "--delay-ps 0 --ppm 1000 --bits 201 --pattern " + clock) == 0);
    Pwl slow = read_pwl("txgen_ppm", "tx_p.pwl");
    auto slow_edges = wave::crossings(slow.time, slow.value, 1.08, wave::Edge::either);
    CHECK(slow_edges.size() == 200);
    if (slow_edges.size() == 200) {
        CHECK_NEAR(slow_edges[0], 500.5, 1e-6);
        CHECK_NEAR(slow_edges[199], 100100, 1e-6);
    }
    CHECK(run("txgen_fast", "--delay-ps 0 --ppm -1000 --bits 3 --pattern " + clock) == 0);
    Pwl fast = read_pwl("txgen_fast", "tx_p.pwl");
    CHECK_NEAR(at(fast, 499.5), 1.08, 1e-9);

    // garbled options and input
    CHECK(run("txgen_bad", "--bits 10") != 0);
    CHECK(run("txgen_bad", "--delay-ps") != 0);
    CHECK(run("txgen_bad", "--delay-ps 1x") != 0);
    CHECK(run("txgen_bad", "--delay-ps -5") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --bits abc") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --bits 80 --preamble 80") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --seed 0") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --seed 128") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --edge-ps 0") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --dcd-ps 960") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --ppm 1e5") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --speed 1") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --pattern build/tests/no_such_pattern.txt") != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --pattern " + write_pattern("txgen_two.txt", "0120")) != 0);
    CHECK(run("txgen_bad", "--delay-ps 0 --pattern " + write_pattern("txgen_empty.txt", "\n")) != 0);
    CHECK(std::system("build/bin/txgen --delay-ps 0 --dir build/tests/no_such_folder > /dev/null 2>&1") != 0);

    return check::summary("txgen");
}
