// ============================================================================
// test_channel_gen.cpp  channel ladder against the trace's own figures
// ============================================================================
#include <sstream>

#include "check.hpp"
#include "generated.hpp"

namespace {

// Sum of one element's value over every line whose first field is name.
double sum_of(const std::string& deck, const std::string& name, int field) {
    std::istringstream lines(deck);
    double total = 0;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string w; fields >> w;) words.push_back(w);
        if (words.size() > static_cast<size_t>(field) && words[0] == name) total += std::stod(words[field]);
    }
    return total;
}

int instances(const std::string& deck, const std::string& subckt) {
    std::istringstream lines(deck);
    int count = 0;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream fields(line);
        std::string first, last;
        fields >> first;
        for (std::string w; fields >> w;) last = w;
        count += !first.empty() && first[0] == 'x' && last == subckt;
    }
    return count;
}

}  // namespace

int main() {
    const std::string bin = "build/bin/channel";
    const std::string folder = generated::scratch("channel");
    const std::string out = folder + "/channel.sp";

    auto result = generated::run(bin + " " + out);
    CHECK(result.status == 0);
    std::string deck = generated::text(out);

    // SDD21 is 14 dB down at 1 GHz. At 100 MHz skin loss scales with the
    // root of frequency and dielectric loss with frequency: 28 in x
    // (0.38 x 0.316 + 0.12 x 0.1) dB = 3.7 dB, plus the DC resistance.
    CHECK_NEAR(generated::figure(result.output, "sdd21_1000mhz_db"), -14.0, 0.01);
    CHECK_NEAR(generated::figure(result.output, "sdd21_100mhz_db"), -3.9, 0.4);
    CHECK(generated::figure(result.output, "sdd21_2000mhz_db") < -14.0);

    // 48 sections, 4.76 ns of delay (28 in at 170 ps/in) of which a fifth
    // sits in the lumped cells, and 6.78 ohm of DC resistance a line
    CHECK(instances(deck, "channel_section") == 48);
    std::istringstream lines(deck);
    double td = 0;
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("tp ap 0 mp 0 ", 0) == 0) td = std::stod(line.substr(line.find("td=") + 3));
    CHECK_NEAR(48 * td / 0.8, 4.76e-9, 1e-12);
    CHECK_NEAR(48 * sum_of(deck, "rdcp", 3), 28 * 0.242, 1e-3);
    CHECK_NEAR(48 * sum_of(deck, "rdcn", 3), 28 * 0.242, 1e-3);

    // bad arguments
    CHECK(generated::run(bin).status != 0);
    CHECK(generated::run(bin + " " + out + " extra").status != 0);
    CHECK(generated::run(bin + " /nonexistent/channel.sp").status != 0);

    return check::summary("channel_generator");
}
