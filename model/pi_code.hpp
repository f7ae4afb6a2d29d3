// ============================================================================
// pi_code.hpp  interpolator code to cell controls and signs
// ============================================================================
#pragma once

#include <array>
#include <stdexcept>

namespace pi_code {

constexpr int codes = 64;
constexpr int cells = 16;

struct Controls {
    std::array<bool, cells> cell{};  // high: unit cell on the Q phasor
    bool sign_i = false;             // high: I phasor inverted
    bool sign_q = false;             // high: Q phasor inverted
};

inline int wrap(int code) { return ((code % codes) + codes) % codes; }

// Cells move one at a time toward Q in quadrants 0 and 2 and back toward I in
// quadrants 1 and 3. At a quadrant boundary (codes 0, 16, 32, 48) the phasor
// that carries no cell takes the sign of the quadrant that starts there.
inline Controls controls(int code) {
    if (code < 0 || code >= codes) throw std::out_of_range("pi code outside 0..63");
    Controls result;
    int quadrant = code / cells;
    int step = code % cells;
    for (int k = 0; k < cells; ++k)
        result.cell[k] = (quadrant % 2 == 0) ? (k < step) : (k >= step);
    result.sign_i = quadrant == 1 || quadrant == 2;
    result.sign_q = quadrant == 2 || quadrant == 3;
    return result;
}

inline int distance_codes(int a, int b) {
    int d = wrap(a - b);
    return d < codes - d ? d : codes - d;
}

// Number of controls that differ between two settings.
inline int distance(const Controls& a, const Controls& b) {
    int count = (a.sign_i != b.sign_i) + (a.sign_q != b.sign_q);
    for (int k = 0; k < cells; ++k) count += a.cell[k] != b.cell[k];
    return count;
}

inline int cells_on_q(const Controls& c) {
    int count = 0;
    for (bool on : c.cell) count += on;
    return count;
}

// Settings the registers pass through from one code to the next, one toggle
// each. A sign changes in a state of its own, while its phasor is empty, so a
// boundary step takes two updates.
inline std::array<Controls, 2> step(int from, int to) {
    if (distance_codes(from, to) != 1) throw std::invalid_argument("step: codes not adjacent");
    Controls a = controls(from), b = controls(to), middle = a;
    middle.cell = b.cell;
    bool empty_after = (a.sign_i == b.sign_i || cells_on_q(middle) == cells) &&
                       (a.sign_q == b.sign_q || cells_on_q(middle) == 0);
    if (!empty_after) {
        middle = a;
        middle.sign_i = b.sign_i;
        middle.sign_q = b.sign_q;
    }
    return {middle, b};
}

}  // namespace pi_code
