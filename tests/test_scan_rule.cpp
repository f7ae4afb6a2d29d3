// ============================================================================
// test_scan_rule.cpp  threshold rule of the margin scan
// ============================================================================
#include "../benches/logic/scan_rule.hpp"
#include "check.hpp"

using scan_rule::Band;

namespace {

std::vector<Band> grid(Band b0, Band p6, Band m6, Band p12, Band m12, Band p14 = {}, Band m14 = {}) {
    return {b0, p6, m6, p12, m12, p14, m14};
}

}  // namespace

int main() {
    using scan_rule::threshold;

    // ------------------------------------------------------------ tie in reach at the outer level
    Band b0{true, 10, 50}, p6{true, 12, 48}, m6{true, 14, 46}, p12{true, 20, 40}, m12{true, 22, 44};
    CHECK(threshold(grid(b0, p6, m6, p12, m12)) == 31);
    CHECK(threshold(grid(b0, m6, p6, m12, p12)) == 31);

    // an outer side without a band scores the inner level, and the other
    // outer band picks the codes of that score
    CHECK(threshold(grid(b0, p6, m6, Band{}, m12)) == 33);
    CHECK(threshold(grid(b0, p6, m6, m12, Band{})) == 33);
    CHECK(threshold(grid(b0, p6, m6, Band{}, Band{true, 14, 20})) == 17);
    CHECK(threshold(grid(b0, p6, m6, Band{true, 14, 20}, Band{})) == 17);
    // an even path late in the eye (model, tests/cases/model_tt)
    Band full{true, 0, 63};
    CHECK(threshold(grid(full, Band{true, 2, 57}, full, Band{}, Band{true, 25, 57})) == 41);
    CHECK(threshold(grid(full, full, Band{true, 2, 57}, Band{true, 25, 57}, Band{})) == 41);

    // outer bands that miss each other score the inner level too
    CHECK(threshold(grid(b0, p6, m6, Band{true, 10, 20}, Band{true, 30, 40})) == 30);

    // ------------------------------------------------------------ ties beyond reach
    Band open{true, 0, 63};
    Band high_p{true, 10, 63}, high_m{true, 5, 63};
    CHECK(threshold(grid(open, open, open, high_p, high_m, Band{true, 20, 40}, Band{true, 25, 45})) == 32);
    CHECK(threshold(grid(open, open, open, high_m, high_p, Band{true, 25, 45}, Band{true, 20, 40})) == 32);
    // no extension band in reach: the clipped tie stays
    CHECK(threshold(grid(open, open, open, high_p, high_m)) == 36);
    CHECK(threshold(grid(open, open, open, high_p, high_m, open, open)) == 36);
    // an extension band clipped on its own still narrows the tie into reach
    CHECK(threshold(grid(open, open, open, high_p, high_m, Band{true, 0, 40}, Band{true, 25, 45})) == 32);
    // a tie at code 1 is in reach and takes no extension
    CHECK(threshold(grid(open, open, open, Band{true, 1, 41}, open, Band{true, 20, 30}, Band{true, 20, 30})) == 21);

    // ------------------------------------------------------------ spans of held phases
    scan_rule::Span a, b;
    a.add(Band{true, 20, 40});
    a.add(Band{true, 24, 46});
    b.add(Band{true, 24, 46});
    b.add(Band{true, 20, 40});
    CHECK(a.low_min == b.low_min && a.low_max == b.low_max && a.high_min == b.high_min && a.high_max == b.high_max);
    CHECK(a.low_min == 20 && a.low_max == 24 && a.high_min == 40 && a.high_max == 46);

    std::vector<scan_rule::Span> spans(scan_rule::offsets);
    for (auto& s : spans) s.add(Band{true, 0, 63});
    spans[3] = a;
    spans[4] = scan_rule::Span();
    spans[4].add(Band{true, 22, 44});
    auto [lowest, highest] = scan_rule::threshold_span(spans);
    CHECK(lowest == 31 && highest == 34);

    // one phase with a band and one without leaves both outcomes open
    scan_rule::Span gone;
    gone.add(Band{true, 20, 40});
    gone.add(Band{});
    CHECK(gone.valid_seen && gone.invalid_seen);
    CHECK(scan_rule::band_choices(gone).size() == 2);

    // ------------------------------------------------------------ garbled input
    CHECK_THROWS(threshold(std::vector<Band>(6)));
    CHECK_THROWS(threshold(grid(Band{true, 40, 20}, p6, m6, p12, m12)));
    CHECK_THROWS(threshold(grid(Band{true, -1, 20}, p6, m6, p12, m12)));
    CHECK_THROWS(threshold(grid(b0, p6, m6, p12, Band{true, 20, 64})));
    CHECK_THROWS(scan_rule::threshold_span(std::vector<scan_rule::Span>(3)));
    return check::summary("scan_rule");
}
