// ============================================================================
// test_clock_schedule.cpp  control schedule of the clock-network run
// ============================================================================
#include "check.hpp"
#include "generated.hpp"

int main() {
    const std::string bin = "build/bin/clock_schedule";
    const std::string folder = generated::scratch("clock_schedule");
    const std::string sources = folder + "/sources.sp", windows = folder + "/windows.txt";

    // default timing: a code every 2000 ps after 6000 ps of code 0
    {
        auto result = generated::run(bin + " " + sources + " " + windows);
        CHECK(result.status == 0);
        std::string table = generated::text(windows);
        CHECK(table.rfind("start_ps stop_ps code\n6000 7000 0\n8000 9000 1\n10000 11000 2\n", 0) == 0);
        CHECK(table.find("\n132000 133000 63\n") != std::string::npos);
        std::string deck = generated::text(sources);
        CHECK(deck.find(".param schedule_stop=133000p") != std::string::npos);

        // the first cell moves to Q on the step to code 1 and back on the step to code 17
        auto cell = generated::pwl(deck, "vcell_data_0");
        CHECK(cell.size() >= 5);
        if (cell.size() >= 5) {
            CHECK(cell[0].second == "0");
            CHECK_NEAR(cell[1].first, 7000, 1e-9);
            CHECK(cell[2].second == "{vdd}");
            CHECK_NEAR(cell[3].first, 39000, 1e-9);
            CHECK(cell[4].second == "0");
        }

        // sign_i turns over at code 16, one update after the last cell reaches Q
        auto sign_i = generated::pwl(deck, "vsign_i_data");
        auto sign_q = generated::pwl(deck, "vsign_q_data");
        CHECK(sign_i.size() == 5);
        if (sign_i.size() == 5) {
            CHECK_NEAR(sign_i[1].first, 37250, 1e-9);
            CHECK(sign_i[2].second == "{vdd}");
            CHECK_NEAR(sign_i[3].first, 101250, 1e-9);
        }
        CHECK(sign_q.size() >= 2);
        if (sign_q.size() >= 2) CHECK_NEAR(sign_q[1].first, 69250, 1e-9);

        // both mixers take the same setting
        auto edge = generated::pwl(deck, "vcell_edge_0");
        CHECK(edge == cell);
    }

    // settle and window given: a code every 1500 ps
    {
        auto result = generated::run(bin + " " + sources + " " + windows + " 250 1000");
        CHECK(result.status == 0);
        std::string table = generated::text(windows);
        CHECK(table.find("\n7500 8500 1\n") != std::string::npos);
        CHECK(table.find("\n100500 101500 63\n") != std::string::npos);
    }

    // bad arguments
    CHECK(generated::run(bin).status != 0);
    CHECK(generated::run(bin + " " + sources).status != 0);
    CHECK(generated::run(bin + " " + sources + " " + windows + " 750").status != 0);
    CHECK(generated::run(bin + " " + sources + " " + windows + " 750 1000x").status != 0);
    CHECK(generated::run(bin + " " + sources + " " + windows + " -750 1000").status != 0);
    CHECK(generated::run(bin + " " + sources + " " + windows + " 750 abc").status != 0);
    CHECK(generated::run(bin + " /nonexistent/sources.sp " + windows).status != 0);

    return check::summary("clock_schedule");
}
