// ============================================================================
// aperture_input.cpp  slicer input ramps stepped across the clock edges
// ============================================================================
#include "../meas/lane.hpp"

#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>

namespace {

struct Sweep {
    double start_ps = 8000;   // the clock buffers' coupling settles first
    // The sweep starts 150 ps ahead of the clock table's crossing, since the
    // clock buffer's duty-cycle loop settles with the load on its
    // deserialiser output, and this deck carries the data pairs alone: at tt
    // it put clk0 90 ps before the table. Ramps that start later move the
    // ones by the sampling instant earlier in the run, and a start 102 ps
    // ahead moved the figure by 0.24 ps at tt, enough for the model's logic
    // to settle one code lower. Past the instant the ramps only need to show
    // a few early decisions. It lay between 16 ps before and 7 ps after the
    // table's crossing at the three corners (CI run 3), so ramps up to 90 ps
    // after it leave more than 13 beyond it.
    int count = 41;           // ramps for each data pair, 6 ps apart
    double from_ps = -150;    // ramp midpoint against the pin crossing
    double to_ps = 90;
    double ramp_ps = 150;
    double swing_mv = 300;    // differential, from one level to the other
};

// delay of clk0 and clk180 at code 0 after the ck_ip rising crossing
std::pair<double, double> code0_delays(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::string line;
    std::vector<std::string> header;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;
        if (header.empty()) {
            header = words;
            continue;
        }
        if (words.size() != header.size()) throw std::runtime_error(path + ": row length differs from the header");
        if (lane::number(words[0], path) != 0) continue;
        double clk0 = NAN, clk180 = NAN;
        for (size_t i = 0; i < header.size(); ++i) {
            if (header[i] == "clk0_ps") clk0 = lane::number(words[i], path);
            if (header[i] == "clk180_ps") clk180 = lane::number(words[i], path);
        }
        if (std::isnan(clk0) || std::isnan(clk180)) throw std::runtime_error(path + ": clk0_ps or clk180_ps missing");
        return {clk0, clk180};
    }
    throw std::runtime_error(path + ": no row for code 0");
}

}  // namespace

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(argc, argv, {"--clocks", "--out"});
        Sweep sweep;
        auto [clk0, clk180] = code0_delays(options["--clocks"]);

        // Ramp k sits at an edge of clk0 for even k and of clk180 for odd k,
        // so the even pair sees rising ramps and the odd pair falling ones,
        // each stepped from from_ps to to_ps.
        std::ostringstream ramp;
        double half = sweep.swing_mv / 2e3;
        int level = -1;
        ramp << "0 " << level * half / 2;
        double gap = lane::wrap(clk180 - clk0, lane::clock_period_ps);
        if (gap < 300 || gap > 700) throw std::runtime_error("clk180 is not about half a period after clk0");
        double edge = sweep.start_ps + clk0;
        for (int k = 0; k < 2 * sweep.count; ++k) {
            if (k > 0) edge += (k % 2) ? gap : lane::clock_period_ps - gap;
            double offset = sweep.from_ps + (sweep.to_ps - sweep.from_ps) * (k / 2) / (sweep.count - 1);
            double middle = edge + offset;
            char text[96];
            std::snprintf(text, sizeof text, "\n+ %.2fp %.4f %.2fp %.4f", middle - sweep.ramp_ps / 2,
                          level * half / 2, middle + sweep.ramp_ps / 2, -level * half / 2);
            ramp << text;
            level = -level;
        }
        double stop = edge + 1500;

        std::ofstream out(options["--out"]);
        if (!out) throw std::runtime_error(options["--out"] + ": cannot write");
        out << "* slicer input ramps written by aperture_input\n"
            << ".param aperture_stop=" << stop << "p\n"
            << ".param aperture_from=" << sweep.start_ps << "p\n"
            << ".subckt ctle_stand_in inp inn vcm cal_short ibias outp outn vdd vss\n"
            << "* 0.8 vdd behind 400 ohm, near the CTLE's idle output\n"
            << "rcm_high vdd cm 80\n"
            << "rcm_low  cm vss 320\n"
            << "vramp_p src_p cm pwl(" << ramp.str() << ")\n"
            << "vramp_n cm src_n pwl(" << ramp.str() << ")\n"
            << "rout_p src_p outp 400\n"
            << "rout_n src_n outn 400\n"
            << "xload_ibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58\n"
            << "rfloat_p inp vss 1meg\nrfloat_n inn vss 1meg\nrfloat_vcm vcm vss 1meg\n"
            << ".ends ctle_stand_in\n";
        out.close();
        if (!out) throw std::runtime_error(options["--out"] + ": write failed");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "aperture_input: %s\n", error.what());
        return 1;
    }
    return 0;
}
