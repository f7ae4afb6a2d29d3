// ============================================================================
// dibit_main.cpp  even and odd bit responses from the front-end run
// ============================================================================
#include <cstdio>
#include <exception>

#include "blocks.hpp"
#include "options.hpp"

int main(int argc, char** argv) {
    try {
        sim::Options options(argc, argv, {"--frontend", "--bits", "--tx", "--out"});
        auto file = sim::extract_frontend(options.text("--frontend"), options.text("--bits"), options.text("--tx"));
        sim::write_dibit(options.text("--out"), file.responses, file.delay_ps, "frontend.dat, bits.txt, tx.txt");
        std::printf("fit_rms_mv = %.4f\nexplained = %.6f\n", 1e3 * file.responses.fit_rms, file.responses.explained);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_dibit: %s\nusage: model_dibit --frontend F --bits B --tx T --out dibit.txt\n",
                     error.what());
        return 1;
    }
    return 0;
}
