# meander-eye

meander-eye is a 2 Gb/s NRZ receiver slice for board-level links between accelerators, on SKY130 at 1.8 V. It takes
a differential signal from its pads, through ESD and a 100 ohm termination, equalises it in a one-stage CTLE and
samples it at half rate with speculative (partial-response) slicer pairs that take the first DFE tap. Each slicer
carries a 6-bit current DAC that sets both its offset trim and its threshold. Latch deserialisers bring the two data
and two edge streams to 250 MHz words, and a current-mode phase interpolator places the sampling clocks from the
bench's 1 GHz quadrature clocks. Every block of the data path is a hand-written SPICE subcircuit on the kit's
devices. The datasheet is doc/datasheet.rst.

```
 pad_p/n  +---------+   +------+ vin_p/n +-----------------+  dec  +------------+
 --ESD--->| rx_term |-->| ctle |-------->| slicer_pair x4  |------>| deser_1to4 |--> 16-bit words
          | 100 ohm |   | CTLE |         | +h1/-h1 and mux |       | x4         |    at 250 MHz
          +---------+   +------+         +-----------------+       +------------+
                           ^                 ^ clk0 clk90 clk180 clk270  ^ own clock buffers
                     +----------+  +-----------+  +----------+      +---------+
 ck I/Q 1 GHz ------>| pi_mixer |->| cml2cmos  |  | bias_gen |      | clk_div |--> clk250
                     | x2       |  | x4        |  | const-gm |      +---------+
                     +----------+  +-----------+  +----------+
```

## Results

Release 1 carries the whole lane on transistors. The codes of the lane (phase and thresholds) come from a
calculation on the di-bit responses of the transistor front end, the DAC tables and the code-to-time tables, all
simulated at the same corner inside the lane bench. The table gives the figures of the CI sign-off run of
20 December 2026 (`signoff run signoff/meander_eye.toml` on a clean clone); its last column names the bench. Every
figure comes from the schematic (no layout exists yet), with estimated wire loads, except the two rows that name
the model and the bench's channel.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors over compared bits | 0 of 127 | 0 of 127 | 0 of 127 | 0 over at least 127 | lane |
| Eye height at the slicer input, conditioned on the previous bit (mVppd) | 420.8 | 491.3 | 323.2 | at least 70 | lane |
| Energy, whole lane with clock buffers (pJ/bit) | 8.56 | 7.81 | 9.08 | at most 30 at tt | lane |
| Clock-pin crossings against the code-to-time tables (ps) | 7.7 | 8.9 (not met) | 5.5 | at most 8 | lane |
| Edge bits against the slicer input (bits) | 4 of 99 (not met) | 29 of 99 (not met) | 4 of 87 (not met) | 0 | lane |
| Di-bit model eye height at the lane's codes (mVppd), from the model on the schematic's block runs | 430.3 | 500.0 | 324.2 | (model agreement not built) | lane |
| CTLE boost at 1 GHz over DC (dB) | 8.64 | 8.62 | 7.92 | at least 6 | ctle |
| CTLE output offset, sigma over 30 samples (mV) | 4.04 | | | reported | ctle |
| Interpolator non-monotonic steps | 0 | 0 | 0 | 0 | pi |
| Interpolator INL (degrees) | 3.79 | 3.77 | 4.14 | at most 15 | pi |
| Code 16 after code 0 (ps) | 252.6 | 252.4 | 250.7 | 234 to 266 | pi |
| Largest edge move across a quadrant step (codes) | 0.49 | 0.68 | 0.55 | at most 1.5 | pi |
| Extra or missing clock edges across quadrant steps | 0 | 0 | 0 | 0 | pi |
| Channel SDD21 at 1 GHz (dB), bench channel model | -14.00 | | | 14 within 0.3 | make test-channel |

Rows not yet met, and every part of the specification not yet built, are listed in signoff/pending with their
reasons. A short run proves no low error rate: the lane compares 127 bits after an 80-bit preamble, and ngspice's
devices are silent in transient.

## Use

The lane at the typical corner (about 40 CPU-minutes):

    make lane

The tests, as CI runs them (unit tests, the channel check, then the whole sign-off):

    make check

## Tools

The project needs ngspice 45, g++ with C++17, GNU make, rsync, patch, python3 and the SKY130 kit under $PDK_ROOT.
The plots need python3 with numpy and matplotlib (`make plots`, and `make eye` after `make lane`).

Sign-off is judged by `signoff`, a tool the project needs and does not contain. `signoff run
signoff/meander_eye.toml` runs every bench at the corners of the specification and holds each figure to its limit.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and rx_lane.sp, which joins them |
| benches/ | Sign-off decks (ctle, pi), the lane bench script and its decks, bench-side sources and channel |
| model/ | Di-bit extraction, code calculation and the interpolator code map (C++) |
| meas/ | Measurements of the benches (C++) |
| gen/ | Generators of the channel, the transmitter pattern and the stimuli (C++) |
| tests/ | Unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | Datasheet, design review, design failures, plots |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
