// ============================================================================
// stat_eye_main.cpp  statistical eye and margin of extracted responses
// ============================================================================
#include <cstdio>
#include <exception>

#include "blocks.hpp"
#include "options.hpp"
#include "stat_eye.hpp"

namespace {

const char* usage =
    "usage: stat_eye --dibit dibit.txt [--noise-mv 1.5] [--jitter-ps 1] [--dcd 0] [--ber 1e-12]\n"
    "       stat_eye --frontend frontend.dat --bits bits.txt --tx tx.txt [same options]\n";

void figure(const char* name, double value) { std::printf("%-28s = %.4g\n", name, value); }

}  // namespace

int main(int argc, char** argv) {
    try {
        sim::Options options(argc, argv,
                             {"--dibit", "--frontend", "--bits", "--tx", "--noise-mv", "--jitter-ps", "--dcd", "--ber"});
        sim::Blocks blocks;
        if (options.has("--dibit") == options.has("--frontend"))
            throw std::runtime_error("give either --dibit or --frontend with --bits and --tx");
        auto file = options.has("--dibit")
                        ? sim::read_dibit(options.text("--dibit"))
                        : sim::extract_frontend(options.text("--frontend"), options.text("--bits"), options.text("--tx"));
        blocks.responses = file.responses;
        blocks.delay_ps = file.delay_ps;

        sim::StatSettings settings;
        settings.noise_mv = options.number("--noise-mv", 1.5);
        settings.jitter_rms_ps = options.number("--jitter-ps", 1.0);
        settings.dcd = options.number("--dcd", 0);
        settings.ber = options.number("--ber", 1e-12);

        figure("noise_mv_rms", settings.noise_mv);
        figure("jitter_ps_rms", settings.jitter_rms_ps);
        figure("dcd", settings.dcd);
        figure("ber", settings.ber);
        for (bool tap : {true, false}) {
            settings.tap = tap;
            auto result = sim::StatEye(blocks, settings).run();
            const char* suffix = tap ? "tap_on" : "tap_off";
            char name[64];
            const char* path_names[2] = {"even", "odd"};
            for (int p = 0; p < 2; ++p) {
                std::snprintf(name, sizeof name, "eye_mv_%s_%s", path_names[p], suffix);
                figure(name, result.path[p].eye_mv);
                std::snprintf(name, sizeof name, "hmargin_ui_%s_%s", path_names[p], suffix);
                figure(name, result.path[p].hmargin_ui);
                std::snprintf(name, sizeof name, "h1_mv_%s", path_names[p]);
                if (tap) figure(name, result.path[p].h1_mv);
            }
            std::snprintf(name, sizeof name, "eye_mv_%s", suffix);
            figure(name, result.eye_mv());
            std::snprintf(name, sizeof name, "hmargin_ui_%s", suffix);
            figure(name, result.hmargin_ui());
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "stat_eye: %s\n%s", error.what(), usage);
        return 1;
    }
    return 0;
}
