// ============================================================================
// txgen.cpp  bench transmitter bits and PWL waveforms
// ============================================================================
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: txgen --delay-ps PS [options]\n"
    "  --dir DIR          output folder, which must exist (.)\n"
    "  --bits N           bits sent (preamble + 127, or one pass of the pattern)\n"
    "  --preamble N       settling bits ahead of the compared period (0)\n"
    "  --seed S           PRBS7 seed, 1 to 127 (127)\n"
    "  --pattern FILE     send the 0/1 characters of FILE, repeated, instead of PRBS7\n"
    "  --ui-ps PS         nominal unit interval (500)\n"
    "  --edge-ps PS       linear edge, 0 to 100 % (30)\n"
    "  --swing-mvppd MV   differential swing into a matched 100 ohm load (800)\n"
    "  --vcm V            common mode (1.08)\n"
    "  --dcd-ps PS        even bits this much longer than odd bits (0)\n"
    "  --ppm PPM          bit period offset, positive is slower (0)\n";

struct Options {
    std::string dir = ".";
    std::string pattern;
    double delay_ps = NAN;
    long bits = -1;
    long preamble = 0;
    long seed = 127;
    double ui_ps = 500;
    double edge_ps = 30;
    double swing_mvppd = 800;
    double vcm = 1.08;
    double dcd_ps = 0;
    double ppm = 0;
};

// ---------------------------------------------------------------------------
// Options
// ---------------------------------------------------------------------------
double to_number(const std::string& option, const std::string& text) {
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw std::runtime_error(option + ": '" + text + "' is not a number");
    return value;
}

long to_integer(const std::string& option, const std::string& text, int base) {
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(text.c_str(), &end, base);
    if (text.empty() || *end != '\0' || errno != 0)
        throw std::runtime_error(option + ": '" + text + "' is not an integer");
    return value;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string option = argv[i];
        if (i + 1 >= argc) throw std::runtime_error(option + ": value missing");
        std::string value = argv[++i];
        if (option == "--dir") options.dir = value;
        else if (option == "--pattern") options.pattern = value;
        else if (option == "--delay-ps") options.delay_ps = to_number(option, value);
        else if (option == "--bits") options.bits = to_integer(option, value, 10);
        else if (option == "--preamble") options.preamble = to_integer(option, value, 10);
        else if (option == "--seed") options.seed = to_integer(option, value, 0);
        else if (option == "--ui-ps") options.ui_ps = to_number(option, value);
        else if (option == "--edge-ps") options.edge_ps = to_number(option, value);
        else if (option == "--swing-mvppd") options.swing_mvppd = to_number(option, value);
        else if (option == "--vcm") options.vcm = to_number(option, value);
        else if (option == "--dcd-ps") options.dcd_ps = to_number(option, value);
        else if (option == "--ppm") options.ppm = to_number(option, value);
        else throw std::runtime_error("unknown option " + option);
    }

    if (std::isnan(options.delay_ps)) throw std::runtime_error("--delay-ps is required");
    if (options.delay_ps < 0) throw std::runtime_error("--delay-ps must not be negative");
    if (options.preamble < 0) throw std::runtime_error("--preamble must not be negative");
    if (options.bits < 0 && options.pattern.empty()) options.bits = options.preamble + 127;
    if (options.bits >= 0 && options.bits <= options.preamble)
        throw std::runtime_error("--bits must exceed the preamble");
    if (options.seed < 1 || options.seed > 127) throw std::runtime_error("--seed must be 1 to 127");
    if (!(options.ui_ps > 0)) throw std::runtime_error("--ui-ps must be positive");
    if (!(options.edge_ps > 0)) throw std::runtime_error("--edge-ps must be positive");
    if (!(options.swing_mvppd > 0)) throw std::runtime_error("--swing-mvppd must be positive");
    if (std::fabs(options.ppm) > 1e4) throw std::runtime_error("--ppm beyond 10000");

    double ui = options.ui_ps * (1 + options.ppm * 1e-6);
    if (ui - std::fabs(options.dcd_ps) / 2 <= options.edge_ps)
        throw std::runtime_error("a bit would be shorter than its edge");
    return options;
}

// ---------------------------------------------------------------------------
// Bits
// ---------------------------------------------------------------------------
// x^7 + x^6 + 1, the feedback bit is the one sent, so the all-ones seed
// starts 0000001 0000011.
std::vector<int> prbs7(long seed, long count) {
    unsigned state = static_cast<unsigned>(seed);
    std::vector<int> bits;
    for (long n = 0; n < count; ++n) {
        unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | feedback) & 0x7fu;
        bits.push_back(static_cast<int>(feedback));
    }
    return bits;
}

std::vector<int> read_pattern(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::vector<int> pattern;
    for (char c; in.get(c);) {
        if (c == '0' || c == '1') pattern.push_back(c - '0');
        else if (c != ' ' && c != '\t' && c != '\n' && c != '\r')
            throw std::runtime_error(path + ": character other than 0 or 1");
    }
    if (pattern.empty()) throw std::runtime_error(path + ": no bits");
    return pattern;
}

// ---------------------------------------------------------------------------
// Waveforms
// ---------------------------------------------------------------------------
// Start time of every bit and the end of the last one, in ps. Bit 0 is even.
std::vector<double> boundaries(const Options& options) {
    double ui = options.ui_ps * (1 + options.ppm * 1e-6);
    std::vector<double> result{options.delay_ps};
    for (long n = 0; n < options.bits; ++n)
        result.push_back(result.back() + ui + (n % 2 == 0 ? 0.5 : -0.5) * options.dcd_ps);
    return result;
}

// Each side is the common mode plus or minus half the differential swing
// open circuit, which the matched load halves again.
void write_pwl(const std::string& path, const std::vector<int>& bits, const std::vector<double>& starts,
               const Options& options, int sign) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": cannot write");
    double amplitude = options.swing_mvppd / 2 * 1e-3;
    auto level = [&](int bit) { return options.vcm + sign * (bit ? amplitude : -amplitude); };
    auto point = [&](double t_ps, double v) {
        char line[64];
        std::snprintf(line, sizeof line, "%.15g %.6f\n", t_ps * 1e-12, v);
        out << line;
    };

    point(0, level(bits[0]));
    for (size_t n = 1; n < bits.size(); ++n) {
        if (bits[n] == bits[n - 1]) continue;
        point(starts[n] - options.edge_ps / 2, level(bits[n - 1]));
        point(starts[n] + options.edge_ps / 2, level(bits[n]));
    }

    // The file source drops to zero after its last point, so the last level
    // is held out to 1 s.
    point(1e12, level(bits.back()));
    out.close();
    if (!out) throw std::runtime_error(path + ": write failed");
}

// Inline PWL sources for the decks. ngspice sets a breakpoint at every point,
// so the step can grow between edges, which the file source does not allow.
std::string pwl_source(const std::string& name, const std::string& node, const std::vector<int>& bits,
                       const std::vector<double>& starts, const Options& options, int sign) {
    double amplitude = options.swing_mvppd / 2 * 1e-3;
    auto level = [&](int bit) { return options.vcm + sign * (bit ? amplitude : -amplitude); };
    std::ostringstream text;
    char point[64];
    text << name << " " << node << " 0 pwl(";
    std::snprintf(point, sizeof point, "0 %.6f", level(bits[0]));
    text << point;
    for (size_t n = 1; n < bits.size(); ++n) {
        if (bits[n] == bits[n - 1]) continue;
        std::snprintf(point, sizeof point, "\n+ %.3fp %.6f %.3fp %.6f", starts[n] - options.edge_ps / 2,
                      level(bits[n - 1]), starts[n] + options.edge_ps / 2, level(bits[n]));
        text << point;
    }
    text << ")\n";
    return text.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": cannot write");
    out << text;
    out.close();
    if (!out) throw std::runtime_error(path + ": write failed");
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse(argc, argv);
        std::vector<int> bits;
        if (options.pattern.empty()) {
            bits = prbs7(options.seed, options.bits);
        } else {
            std::vector<int> pattern = read_pattern(options.pattern);
            if (options.bits < 0) options.bits = static_cast<long>(pattern.size());
            if (options.bits <= options.preamble) throw std::runtime_error("--bits must exceed the preamble");
            for (long n = 0; n < options.bits; ++n) bits.push_back(pattern[n % pattern.size()]);
        }
        std::vector<double> starts = boundaries(options);

        // transmitter record
        std::ostringstream record;
        record.precision(12);
        record << "ui_ps = " << options.ui_ps << "\n"
               << "delay_ps = " << options.delay_ps << "\n"
               << "bits = " << options.bits << "\n"
               << "preamble = " << options.preamble << "\n"
               << "edge_ps = " << options.edge_ps << "\n"
               << "swing_mvppd = " << options.swing_mvppd << "\n"
               << "vcm_v = " << options.vcm << "\n"
               << "dcd_ps = " << options.dcd_ps << "\n"
               << "ppm = " << options.ppm << "\n";
        if (options.pattern.empty()) record << "seed = " << options.seed << "\n";
        write_text(options.dir + "/tx.txt", record.str());

        std::string line;
        for (int bit : bits) line += bit ? '1' : '0';
        write_text(options.dir + "/bits.txt", line + "\n");

        write_pwl(options.dir + "/tx_p.pwl", bits, starts, options, +1);
        write_pwl(options.dir + "/tx_n.pwl", bits, starts, options, -1);
        write_text(options.dir + "/tx_pwl.sp",
                   "* transmitter sources written by txgen\n"
                   ".subckt tx_pwl srcp srcn\n" +
                       pwl_source("vp", "srcp", bits, starts, options, +1) +
                       pwl_source("vn", "srcn", bits, starts, options, -1) + ".ends tx_pwl\n");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "txgen: %s\n%s", error.what(), usage);
        return 1;
    }
    return 0;
}
