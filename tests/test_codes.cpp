// ============================================================================
// test_codes.cpp  phase code, thresholds and table readers
// ============================================================================
#include <string>

#include "../model/codes.hpp"
#include "check.hpp"

namespace {

const std::string cases = "tests/cases/codes/";
const double ui = 500;
const double delay = 1.25;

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

    // table readers on good input
    auto tx = read_tx(cases + "tx.txt");
    CHECK_NEAR(tx.ui_ps, 500, 1e-12);
    CHECK_NEAR(tx.delay_ps, 1.25, 1e-12);
    CHECK(tx.bits == 300 && tx.preamble == 80);
    CHECK(read_bits(cases + "bits.txt").size() == 300);

    // inputs that must fail
    CHECK_THROWS(read_clock_table(cases + "clock_table_short.txt"));
    CHECK_THROWS(read_dac_table(cases + "dac_table_garbled.txt"));
    CHECK_THROWS(read_dac_table(cases + "clock_table.txt"));
    CHECK_THROWS(read_tx(cases + "tx_missing_key.txt"));
    CHECK_THROWS(read_bits(cases + "bits_garbled.txt"));
    CHECK_THROWS(read_bits(cases + "absent.txt"));

    return check::summary("codes");
}
