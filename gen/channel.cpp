// ============================================================================
// channel.cpp  coupled board trace as a lossy ladder netlist
// ============================================================================
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;
constexpr double neper_per_db = 0.11512925464970229;  // ln(10) / 20

// ---------------------------------------------------------------------------
// Trace
// ---------------------------------------------------------------------------
// Edge-coupled stripline pair in FR4, 4 mil wide, 0.7 mil copper. Losses are
// differential figures at 1 GHz.
constexpr double length_in            = 28.0;
constexpr double delay_ps_per_in      = 170.0;
constexpr double z_odd                = 50.0;
constexpr double z_even               = 60.0;
constexpr double rdc_ohm_per_in       = 0.242;
constexpr double skin_db_per_in       = 0.38;
constexpr double dielectric_db_per_in = 0.12;
constexpr double target_sdd21_db      = 14.0;
constexpr double f_reference          = 1e9;

// ---------------------------------------------------------------------------
// Ladder
// ---------------------------------------------------------------------------
// Each section is a lossless coupled segment and a lumped T cell holding the
// section's skin and dielectric loss and a fifth of its L and C. The cells
// repeat every 99 ps, which puts their Bragg notch at 5 GHz, just above the
// band that matters at 2 Gb/s.
constexpr int    sections            = 48;
constexpr double lumped_fraction     = 0.2;
constexpr double skin_low_hz         = 3e6;
constexpr double skin_high_hz        = 10e9;
constexpr int    skin_branches       = 6;
constexpr double dielectric_low_hz   = 30e6;
constexpr double dielectric_high_hz  = 10e9;
constexpr int    dielectric_branches = 4;

struct Branches {
    std::vector<double> tau;    // s
    std::vector<double> value;  // R of each R||L (ohm), or conductance of each R-C (S)
};

struct Ladder {
    double loss_scale = 1.0;
    double t_segment = 0;        // s, delay of each lossless segment
    double l_self = 0, coupling = 0;
    double c_ground = 0, c_mutual = 0;
    double r_dc = 0;
    Branches skin, dielectric;   // per section, odd mode
    double ground_share = 0;     // share of the odd-mode C to ground, the rest between the lines
};

// ---------------------------------------------------------------------------
// Least squares by Householder QR
// ---------------------------------------------------------------------------
std::vector<double> least_squares(std::vector<std::vector<double>> a, std::vector<double> b) {
    size_t m = a.size(), n = a[0].size();
    for (size_t k = 0; k < n; ++k) {
        double norm = 0;
        for (size_t i = k; i < m; ++i) norm += a[i][k] * a[i][k];
        norm = std::sqrt(norm);
        if (norm == 0) throw std::runtime_error("least squares: rank deficient");
        double alpha = a[k][k] > 0 ? -norm : norm;
        std::vector<double> v(m, 0.0);
        v[k] = a[k][k] - alpha;
        for (size_t i = k + 1; i < m; ++i) v[i] = a[i][k];
        double vv = 0;
        for (size_t i = k; i < m; ++i) vv += v[i] * v[i];
        for (size_t j = k; j < n; ++j) {
            double dot = 0;
            for (size_t i = k; i < m; ++i) dot += v[i] * a[i][j];
            for (size_t i = k; i < m; ++i) a[i][j] -= 2 * dot / vv * v[i];
        }
        double dot = 0;
        for (size_t i = k; i < m; ++i) dot += v[i] * b[i];
        for (size_t i = k; i < m; ++i) b[i] -= 2 * dot / vv * v[i];
    }
    std::vector<double> x(n);
    for (size_t k = n; k-- > 0;) {
        double sum = b[k];
        for (size_t j = k + 1; j < n; ++j) sum -= a[k][j] * x[j];
        x[k] = sum / a[k][k];
    }
    return x;
}

// Real part of each branch rises as x^2 / (1 + x^2) with x = w tau, for an R||L
// in series and for an R-C in shunt alike, so one fit serves both.
Branches fit_branches(double low_hz, double high_hz, int count, double exponent, double value_at_reference) {
    Branches result;
    for (int k = 0; k < count; ++k) {
        double f = low_hz * std::pow(high_hz / low_hz, double(k) / (count - 1));
        result.tau.push_back(1.0 / (2 * pi * f));
    }

    const int points = 200;
    std::vector<std::vector<double>> a;
    std::vector<double> b;
    for (int i = 0; i < points; ++i) {
        double f = 3 * low_hz * std::pow(high_hz / low_hz / 9, double(i) / (points - 1));
        double target = value_at_reference * std::pow(f / f_reference, exponent);
        std::vector<double> row;
        for (double tau : result.tau) {
            double x = 2 * pi * f * tau;
            row.push_back(x * x / (1 + x * x) / target);
        }
        a.push_back(row);
        b.push_back(1.0);
    }
    result.value = least_squares(a, b);
    for (double v : result.value)
        if (!(v > 0)) throw std::runtime_error("branch fit gave a non-positive element");
    return result;
}

complex skin_impedance(const Branches& skin, double r_dc, double w) {
    complex z = r_dc;
    for (size_t k = 0; k < skin.tau.size(); ++k) {
        double r = skin.value[k], l = r * skin.tau[k];
        complex jwl(0, w * l);
        z += jwl * r / (r + jwl);
    }
    return z;
}

complex dielectric_admittance(const Branches& dielectric, double w) {
    complex y = 0;
    for (size_t k = 0; k < dielectric.tau.size(); ++k) {
        double g = dielectric.value[k], c = g * dielectric.tau[k];
        complex jwc(0, w * c);
        y += jwc * g / (g + jwc);
    }
    return y;
}

// ---------------------------------------------------------------------------
// Element values
// ---------------------------------------------------------------------------
Ladder design(double loss_scale) {
    Ladder ladder;
    ladder.loss_scale = loss_scale;
    double section_in = length_in / sections;
    double section_delay = delay_ps_per_in * 1e-12 * section_in;
    ladder.t_segment = section_delay * (1 - lumped_fraction);

    // coupled L and C of the lumped part, equal modal velocities
    double lumped_delay = section_delay * lumped_fraction;
    double l_odd = z_odd * lumped_delay, l_even = z_even * lumped_delay;
    double c_odd = lumped_delay / z_odd, c_even = lumped_delay / z_even;
    ladder.l_self = (l_odd + l_even) / 2;
    ladder.coupling = (l_even - l_odd) / (l_even + l_odd);
    ladder.ground_share = c_even / c_odd;

    // skin and dielectric parts per section
    double r_reference = 2 * z_odd * skin_db_per_in * neper_per_db * section_in;
    ladder.r_dc = rdc_ohm_per_in * section_in;
    double r_skin = (r_reference - ladder.r_dc) * loss_scale;
    double g_reference = 2 * dielectric_db_per_in * neper_per_db / z_odd * section_in * loss_scale;
    ladder.skin = fit_branches(skin_low_hz, skin_high_hz, skin_branches, 0.5, r_skin);
    ladder.dielectric = fit_branches(dielectric_low_hz, dielectric_high_hz, dielectric_branches, 1.0, g_reference);

    // The dielectric branches still hold charge at 1 GHz. Take that out of
    // the lumped C so that the section stays at its impedance there.
    double w = 2 * pi * f_reference;
    double c_branches = dielectric_admittance(ladder.dielectric, w).imag() / w;
    double c_odd_left = c_odd - c_branches;
    if (c_odd_left <= 0) throw std::runtime_error("lumped fraction too small for the dielectric branches");
    ladder.c_ground = c_odd_left * ladder.ground_share;
    ladder.c_mutual = c_odd_left * (1 - ladder.ground_share) / 2;
    return ladder;
}

// Odd-mode SDD21 between 50 ohm terminations, by ABCD matrices.
complex sdd21(const Ladder& ladder, double f) {
    using matrix = std::array<complex, 4>;
    auto multiply = [](const matrix& x, const matrix& y) {
        return matrix{x[0] * y[0] + x[1] * y[2], x[0] * y[1] + x[1] * y[3],
                      x[2] * y[0] + x[3] * y[2], x[2] * y[1] + x[3] * y[3]};
    };
    double w = 2 * pi * f;
    complex j(0, 1);
    double theta = w * ladder.t_segment;
    matrix segment{std::cos(theta), j * z_odd * std::sin(theta), j * std::sin(theta) / z_odd, std::cos(theta)};
    complex half_l = j * w * ladder.l_self * (1 - ladder.coupling) / 2.0;
    matrix first{1.0, half_l + skin_impedance(ladder.skin, ladder.r_dc, w), 0.0, 1.0};
    complex shunt = j * w * (ladder.c_ground + 2 * ladder.c_mutual) + dielectric_admittance(ladder.dielectric, w);
    matrix node{1.0, 0.0, shunt, 1.0};
    matrix second{1.0, half_l, 0.0, 1.0};
    matrix cell = multiply(multiply(multiply(segment, first), node), second);

    matrix total{1.0, 0.0, 0.0, 1.0};
    for (int i = 0; i < sections; ++i) total = multiply(total, cell);
    return 2.0 / (total[0] + total[1] / z_odd + total[2] * z_odd + total[3]);
}

double loss_db(const Ladder& ladder, double f) { return -20 * std::log10(std::abs(sdd21(ladder, f))); }

// The lumped sections lose a little less than the trace they stand for, so
// all frequency-dependent losses are scaled together until the ladder meets
// the target at 1 GHz.
Ladder fit() {
    double scale = 1.0;
    for (int iteration = 0; iteration < 50; ++iteration) {
        Ladder ladder = design(scale);
        double loss = loss_db(ladder, f_reference);
        if (std::fabs(loss - target_sdd21_db) < 1e-4) return ladder;
        scale *= target_sdd21_db / loss;
    }
    throw std::runtime_error("loss scale did not converge");
}

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------
std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void write(const Ladder& ladder, std::ostream& out) {
    double section_in = length_in / sections;
    double a = ladder.ground_share, b = (1 - a) / 2;

    out << "* Generated by gen/channel.cpp (make channel). Edit the generator, not this file.\n"
        << "* ============================================================================\n"
        << "* channel.sp  coupled stripline pair as a lossy ladder\n"
        << "* ============================================================================\n"
        << "* trace " << length_in << " in, " << delay_ps_per_in << " ps/in, Zodd " << z_odd << " ohm, Zeven "
        << z_even << " ohm, Rdc " << rdc_ohm_per_in << " ohm/in\n"
        << "* loss at 1 GHz " << skin_db_per_in << " dB/in skin, " << dielectric_db_per_in
        << " dB/in dielectric, fitted loss scale " << number(ladder.loss_scale) << "\n"
        << "* " << sections << " sections of " << section_in << " in, SDD21 at 1 GHz "
        << number(-loss_db(ladder, f_reference)) << " dB\n\n";

    out << ".subckt channel inp inn outp outn\n";
    std::string p = "inp", n = "inn";
    for (int i = 1; i <= sections; ++i) {
        std::string next_p = i == sections ? "outp" : "s" + std::to_string(i) + "p";
        std::string next_n = i == sections ? "outn" : "s" + std::to_string(i) + "n";
        out << "x" << i << " " << p << " " << n << " " << next_p << " " << next_n << " channel_section\n";
        p = next_p;
        n = next_n;
    }
    out << ".ends channel\n\n";

    // Three lossless lines give the coupled segment exactly: one per side to
    // ground at the even-mode impedance, and one across the pair that brings
    // the odd mode down to its own impedance. At DC the three form a loop of
    // shorts, so a 1 mohm resistor in the line across keeps the matrix regular.
    double z_across = 2 / (1 / z_odd - 1 / z_even);
    out << ".subckt channel_section ap an bp bn\n"
        << "\n* lossless coupled segment\n"
        << "tp ap 0 mp 0 z0=" << number(z_even) << " td=" << number(ladder.t_segment) << " rel=10\n"
        << "tn an 0 mn 0 z0=" << number(z_even) << " td=" << number(ladder.t_segment) << " rel=10\n"
        << "td ap an xp mn z0=" << number(z_across) << " td=" << number(ladder.t_segment) << " rel=10\n"
        << "rx xp mp 1e-3\n"
        << "\n* coupled series inductance, first half\n"
        << "l1p mp hp " << number(ladder.l_self / 2) << "\n"
        << "l1n mn hn " << number(ladder.l_self / 2) << "\n"
        << "k1 l1p l1n " << number(ladder.coupling) << "\n";

    for (const char* side : {"p", "n"}) {
        out << "\n* conductor " << side << ", DC and skin\n";
        out << "rdc" << side << " h" << side << " k0" << side << " " << number(ladder.r_dc) << "\n";
        size_t count = ladder.skin.tau.size();
        for (size_t k = 0; k < count; ++k) {
            std::string from = "k" + std::to_string(k) + side;
            std::string to = k + 1 == count ? std::string("c") + side : "k" + std::to_string(k + 1) + side;
            double r = ladder.skin.value[k];
            out << "rs" << k << side << " " << from << " " << to << " " << number(r) << "\n";
            out << "ls" << k << side << " " << from << " " << to << " " << number(r * ladder.skin.tau[k]) << "\n";
        }
    }

    out << "\n* shunt capacitance\n"
        << "cgp cp 0 " << number(ladder.c_ground) << "\n"
        << "cgn cn 0 " << number(ladder.c_ground) << "\n"
        << "cm cp cn " << number(ladder.c_mutual) << "\n";

    out << "\n* dielectric loss, to ground and between the lines\n";
    for (size_t k = 0; k < ladder.dielectric.tau.size(); ++k) {
        double g = ladder.dielectric.value[k], tau = ladder.dielectric.tau[k];
        std::string index = std::to_string(k);
        out << "rdp" << index << " cp dp" << index << " " << number(1 / (g * a)) << "\n"
            << "cdp" << index << " dp" << index << " 0 " << number(g * a * tau) << "\n"
            << "rdn" << index << " cn dn" << index << " " << number(1 / (g * a)) << "\n"
            << "cdn" << index << " dn" << index << " 0 " << number(g * a * tau) << "\n"
            << "rdm" << index << " cp dm" << index << " " << number(1 / (g * b)) << "\n"
            << "cdm" << index << " dm" << index << " cn " << number(g * b * tau) << "\n";
    }

    out << "\n* coupled series inductance, second half\n"
        << "l2p cp bp " << number(ladder.l_self / 2) << "\n"
        << "l2n cn bn " << number(ladder.l_self / 2) << "\n"
        << "k2 l2p l2n " << number(ladder.coupling) << "\n"
        << ".ends channel_section\n";
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: channel OUTPUT.sp\n");
        return 2;
    }
    try {
        Ladder ladder = fit();
        std::ofstream out(argv[1]);
        if (!out) throw std::runtime_error(std::string(argv[1]) + ": cannot write");
        write(ladder, out);
        out.close();
        if (!out) throw std::runtime_error(std::string(argv[1]) + ": write failed");

        std::printf("loss_scale = %.5f\n", ladder.loss_scale);
        for (double f : {1e8, 5e8, 1e9, 2e9, 3e9, 5e9})
            std::printf("sdd21_%gmhz_db = %.3f\n", f / 1e6, -loss_db(ladder, f));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "channel: %s\n", error.what());
        return 1;
    }
    return 0;
}
