// ============================================================================
// agreement.cpp  model_eye_error_pct from the lane and model figures
// ============================================================================
#include "agreement.hpp"
#include "lane.hpp"

#include <cstdio>
#include <exception>

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(argc, argv, {"--lane", "--model"});
        auto lane_figures = wave::read_values(options["--lane"]);
        auto model_figures = wave::read_values(options["--model"]);
        agreement::Eyes lane_eye{lane::need(lane_figures, "eye_height_even_mv", options["--lane"]),
                                 lane::need(lane_figures, "eye_height_odd_mv", options["--lane"])};
        // the model's eye at the sampling instants, where the lane reads its own
        agreement::Eyes model_eye{lane::need(model_figures, "model_eye_aperture_even_mv", options["--model"]),
                                  lane::need(model_figures, "model_eye_aperture_odd_mv", options["--model"])};
        auto r = agreement::compare(lane_eye, model_eye);
        std::printf("model_eye_even_mv = %.3f\n", model_eye.even_mv);
        std::printf("model_eye_odd_mv = %.3f\n", model_eye.odd_mv);
        std::printf("model_eye_error_even_pct = %.3f\n", r.even_pct);
        std::printf("model_eye_error_odd_pct = %.3f\n", r.odd_pct);
        std::printf("model_eye_error_pct = %.3f\n", r.worst_pct);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "agreement: %s\n", error.what());
        return 1;
    }
    return 0;
}
