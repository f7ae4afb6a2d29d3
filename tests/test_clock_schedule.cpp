// ============================================================================
// test_clock_schedule.cpp  control schedule of the clock-network run
// ============================================================================
#include "check.hpp"
#include "generated.hpp"

int main() {
    const std::string bin = "build/bin/clock_schedule";
    const std::string folder = generated::scratch("clock_schedule");
    const std::string sources = folder + "/sources.sp", windows = folder + "/windows.txt", hold = folder + "/hold.txt";
    const std::string files = " --sources " + sources + " --windows " + windows + " --hold " + hold;

    // default timing: code 62 from power-up, code 0 at 8000 ps, then every second code each 2000 ps
    {
        auto result = generated::run(bin + files);
        CHECK(result.status == 0);
        std::string table = generated::text(windows);
        CHECK(table.rfind("start_ps stop_ps code\n9000 10000 0\n11000 12000 2\n13000 14000 4\n", 0) == 0);
        CHECK(table.find("\n71000 72000 62\n") != std::string::npos);
        CHECK(table.find(" 1\n") == std::string::npos);
        CHECK(generated::text(hold) == "start_ps stop_ps code\n77000 78000 62\n");
        std::string deck = generated::text(sources);
        CHECK(deck.find(".param schedule_stop=78000p") != std::string::npos);

        // Sources are the complements of the pins, which inverters drive. The
        // first cell is on I at code 62, moves to Q with code 2 and back with
        // code 18.
        auto cell = generated::pwl(deck, "vcell_data_0");
        CHECK(cell.size() >= 5);
        if (cell.size() >= 5) {
            CHECK(cell[0].second == "{vdd}");
            CHECK_NEAR(cell[1].first, 10000, 1e-9);
            CHECK(cell[2].second == "0");
            CHECK_NEAR(cell[3].first, 26000, 1e-9);
            CHECK(cell[4].second == "{vdd}");
        }

        // sign_i set over quadrants 1 and 2, sign_q over 2 and 3, each in an
        // update of its own 100 ps after the cells that empty its phasor
        auto sign_i = generated::pwl(deck, "vsign_i_data");
        auto sign_q = generated::pwl(deck, "vsign_q_data");
        CHECK(sign_i.size() == 5);
        if (sign_i.size() == 5) {
            CHECK(sign_i[0].second == "{vdd}");
            CHECK_NEAR(sign_i[1].first, 24300, 1e-9);
            CHECK(sign_i[2].second == "0");
            CHECK_NEAR(sign_i[3].first, 56300, 1e-9);
        }
        CHECK(sign_q.size() == 5);
        if (sign_q.size() == 5) {
            CHECK(sign_q[0].second == "0");
            CHECK_NEAR(sign_q[1].first, 8300, 1e-9);
            CHECK(sign_q[2].second == "{vdd}");
            CHECK_NEAR(sign_q[3].first, 40300, 1e-9);
        }

        // the last cell leaves Q 200 ps into the move from 62 to 0, before sign_q
        auto last_cell = generated::pwl(deck, "vcell_data_15");
        CHECK(last_cell.size() >= 3);
        if (last_cell.size() >= 3) CHECK_NEAR(last_cell[1].first, 8200, 1e-9);

        // both mixers take the same setting
        auto edge = generated::pwl(deck, "vcell_edge_0");
        CHECK(edge == cell);
    }

    // every code, longer settle and window, shorter hold
    {
        auto result = generated::run(bin + files + " --stride 1 --settle-ps 1500 --window-ps 2000 --hold-ps 3000");
        CHECK(result.status == 0);
        std::string table = generated::text(windows);
        CHECK(table.rfind("start_ps stop_ps code\n9500 11500 0\n13000 15000 1\n", 0) == 0);
        CHECK(table.find("\n230000 232000 63\n") != std::string::npos);
        CHECK(generated::text(hold) == "start_ps stop_ps code\n235000 237000 63\n");
    }

    // bad arguments
    CHECK(generated::run(bin).status != 0);
    CHECK(generated::run(bin + " --sources " + sources + " --windows " + windows).status != 0);
    CHECK(generated::run(bin + files + " --stride 3").status != 0);
    CHECK(generated::run(bin + files + " --settle-ps 1000x").status != 0);
    CHECK(generated::run(bin + files + " --settle-ps -750").status != 0);
    CHECK(generated::run(bin + files + " --settle-ps 20").status != 0);
    CHECK(generated::run(bin + files + " --window-ps").status != 0);
    CHECK(generated::run(bin + files + " --speed 2").status != 0);
    CHECK(generated::run(bin + " --sources /nonexistent/sources.sp --windows " + windows + " --hold " + hold).status !=
          0);

    return check::summary("clock_schedule");
}
