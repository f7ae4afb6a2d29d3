// ============================================================================
// agreement.hpp  model eye against the transistor lane's eye
// ============================================================================
#pragma once

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace agreement {

struct Eyes {
    double even_mv = 0;
    double odd_mv = 0;
};

struct Result {
    double even_pct = 0;
    double odd_pct = 0;
    double worst_pct = 0;
};

// Each path apart, relative to the lane's eye, the worse taken.
inline Result compare(const Eyes& lane, const Eyes& model) {
    for (double v : {lane.even_mv, lane.odd_mv, model.even_mv, model.odd_mv})
        if (!std::isfinite(v)) throw std::runtime_error("eye height is not a number");
    if (!(lane.even_mv > 0 && lane.odd_mv > 0)) throw std::runtime_error("the lane's eye is closed on a path");
    Result r;
    r.even_pct = 100 * std::fabs(model.even_mv - lane.even_mv) / lane.even_mv;
    r.odd_pct = 100 * std::fabs(model.odd_mv - lane.odd_mv) / lane.odd_mv;
    r.worst_pct = std::max(r.even_pct, r.odd_pct);
    return r;
}

}  // namespace agreement
