// ============================================================================
// dac_table.cpp  DAC table of a slicer pair from its ramp run
// ============================================================================
#include "dac_table.hpp"

#include <cstdio>
#include <exception>
#include <string>

int main(int argc, char** argv) {
    if (argc > 3) {
        std::fprintf(stderr, "usage: dac_table [dac_table.dat [dac_table.txt]]\n");
        return 2;
    }
    std::string input = argc > 1 ? argv[1] : "dac_table.dat";
    std::string output = argc > 2 ? argv[2] : "dac_table.txt";

    try {
        auto measured = dac_table::measure(dac_table::sample(wave::read(input)));
        auto table = dac_table::fill(measured);
        dac_table::write(output, table);

        std::string list;
        for (const auto& row : measured) list += " " + std::to_string(row.code);
        std::printf("dac_table: codes%s measured, the others interpolated on straight lines\n", list.c_str());
        std::printf("dac_table: +h1 slicer %.2f to %.2f mV, -h1 slicer %.2f to %.2f mV\n", table.front().plus_mv,
                    table.back().plus_mv, table.front().minus_mv, table.back().minus_mv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "dac_table: %s\n", error.what());
        return 1;
    }
    return 0;
}
