.. ============================================================================
.. datasheet.rst  meander-eye receiver slice datasheet
.. ============================================================================

meander-eye 2 Gb/s NRZ receiver slice
=====================================

1. Design
---------

meander-eye receives 2 Gb/s NRZ over a lossy board trace on SKY130 at 1.8 V. The pads carry ESD diodes and a
100 ohm res_high_po termination to a common mode of 0.6 vdd. A one-stage source-degenerated CTLE with an LVT input
pair and a constant-gm bias restores the high frequencies. The equalised signal is sampled at half rate by four
slicer pairs, two for data and two for edges. Each pair holds a +h1 and a -h1 StrongARM slicer, and a mux steered by
the other path's latched decision picks one, so the first DFE tap is taken speculatively and its loop never has to
close within one UI. Each slicer has a 6-bit current DAC that sets offset trim and threshold together. Even and odd
paths keep separate thresholds, so transmitter duty-cycle distortion is not averaged away.

Two current-mode phase interpolators, one for data and one for edges, place the four sampling phases from the
bench's 1 GHz quadrature clocks. CML-to-CMOS buffers drive the slicers, and a separate output of each buffer drives
the deserialisers and divider, so the four slicer phases carry equal loads. Four 1:4 latch deserialisers
bring the streams to 250 MHz, where each word holds eight data and eight edge bits in time order.

The training logic, the bit-by-bit model around it and the layout of the slicer pair come in later releases. This
release carries the whole lane on transistors, with its codes from a calculation on the di-bit responses of the
transistor front end.

2. Pins
-------

The macro (spice/rx_lane.sp) has the following pins.

================================  =========  ===================================================================
Pin                               Direction  Function
================================  =========  ===================================================================
pad_p, pad_n                      in         Differential receiver pads
ck_ip, ck_in, ck_qp, ck_qn        in         1 GHz quadrature clocks, Q lags I by 250 ps
rst_div                           in         Divider reset, high at start
cal_short                         in         Ties the CTLE gates to vcm for the offset null
force_en, force_val               in         Force every mux to one slicer (force_val high: +h1 slicer)
cell_data_0..15, sign_i_data,     in         Data interpolator cell controls and phasor signs
sign_q_data
cell_edge_0..15, sign_i_edge,     in         Edge interpolator cell controls and phasor signs
sign_q_edge
code_p_S_0..5, code_m_S_0..5      in         Trim DAC codes of the +h1 and -h1 slicer of stream S (data_even,
                                             data_odd, edge_even, edge_odd), offset binary, bit 0 the LSB
q_S_0..3                          out        Deserialised bits of stream S, valid at clk250 falling
clk250                            out        250 MHz word clock
vdd, vss                          supply     1.8 V supply and ground
================================  =========  ===================================================================

Note that ngspice replaces a node named vdd from the 100th place of an instance line onward with the parameter
{vdd}, so the decks connect the supply pin of rx_lane to a net of another name (supply).

Each 250 MHz word is d0 e0 d1 e1 ... d7 e7 in time order, with d(2k) = q_data_even_k, e(2k) = q_edge_even_k,
d(2k+1) = q_data_odd_k and e(2k+1) = q_edge_odd_k. The edge bit e_k lies between d_k and d_(k+1).

3. Interpolator code
--------------------

One code is 15.625 ps, 1/32 UI. A higher code gives a later clock, code 0 puts a mixer's output on I and code 16
on Q. For code c, with quadrant q = c / 16 and k = c mod 16, cells 0 to k-1 are high (on Q) in quadrants 0 and 2,
and cells k to 15 in quadrants 1 and 3. sign_i is high in quadrants 1 and 2 and sign_q in quadrants 2 and 3. A sign
changes in an update of its own while its phasor carries no cell, so every update toggles one control. The data
mixer runs at code p and the edge mixer at p + 16.

4. Blocks
---------

The blocks and their design points at the typical corner are listed below.

=============  ====  ===========================================================================  ==========
Block          Inst  Design point                                                                 Power (tt)
=============  ====  ===========================================================================  ==========
rx_term        1     200 fF MIM pads, ESD diodes, 2 x 50 ohm res_high_po, vcm 1.08 V, 2 pF        0.10 mW
ctle           1     LVT pair 4 x 6/0.15, 2 x 0.9 mA, R_L 400 ohm, R_S 633 ohm, C_S 1.34 pF       3.0 mW
bias_gen       1     Constant-gm reference on res_high_po with start-up, 20 uA outputs            0.29 mW
slicer_pair    4     StrongARM with LVT pair 6/0.3, resistor-loaded trim pair, 6-bit DAC          0.75 mW
pi_mixer       2     Rounding input buffers, 16 unit cells of 70 uA, 360 ohm load                 3.6 mW
cml2cmos       4     AC-coupled inverter stages biased from a replica, separate deserialiser out   0.76 mW
deser_1to4     4     Capture latch on the slot's edge, extra latch on even streams, 1:2, 1:2      0.17 mW
clk_div        1     Synchronous 2-bit counter on clk180_deser, reset by rst_div                 0.28 mW
=============  ====  ===========================================================================  ==========

5. Clocking and retiming
------------------------

One UI is 500 ps and every half-rate clock is 1 GHz. Even data is sampled on clk0 rising, the edge after it on
clk90, odd data on clk180 and the edge after the odd bit on clk270. The slicer clocks carry one slicer pair each and
equal wire loads. The outd outputs of the four buffers drive the deserialiser clocks (clk0_deser, clk90_deser,
clk180_deser, clk270_deser), and the edge nets carry balancing capacitance for the latches they lack.

Each stream is captured by a latch that is open while its own slicer clock is low, so it forms a master-slave pair
with the slicer pair's decision latch. Even streams then pass an extra half-period latch, and all four are aligned
on clk0 before the 1:2 stages on clk500 and clk250. The divider runs from clk180_deser and is reset from rst_div.
The word read at the clk250 falling edge that follows clk0 falling edge N holds the samples of clk0 rising edges
N-7 to N-4. The retiming holds over plus or minus 270 ps of edge phase at all three corners in the deserialiser
deck, which covers the margin scan's plus or minus 12 codes with 83 ps of interpolator mismatch. A scan of plus or
minus 16 codes is not supported.

Note that this capture scheme differs from the plan's first text, which captured even data and odd edge on clk0
falling. That scheme raced the slicer pair's own decision latch, as recorded in the design failures.

6. Performance
--------------

The figures below come from the schematic at each corner, with estimated wire loads, in the CI sign-off run of
20 December 2026. The CTLE's DC gain, zero and power come from single-corner runs of the
ctle bench (signoff sim), and the DAC spans from the DAC table deck run under the kit's corner headers, both on the
same design. The corners are tt (1.8 V,
27 C), ss_hot (ss, 1.71 V, 105 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C).

=====================================================  ==========  ==========  ==========  ===================
Figure                                                 tt          ss_hot      ff_cold     Limit
=====================================================  ==========  ==========  ==========  ===================
PRBS7 errors over compared bits                        0 of 127    0 of 127    0 of 127    0, at least 127 bits
Eye height, conditioned on the previous bit (mVppd)    420.8       491.3       323.2       at least 70
Energy of the lane with clock buffers (pJ/bit)         8.56        7.81        9.08        at most 30 at tt
Clock-pin crossings against the tables (ps)            7.7         8.9         5.5         at most 8
Edge bits against the slicer input                     4 of 99     29 of 99    4 of 87     0
Chosen data code                                       42          35          48
h1, even / odd path (mV)                               7.2 / 5.3   16.2 / 14.9 10.5 / 8.6
Di-bit model eye height at those codes (mVppd)         430.3       500.0       324.2
CTLE boost at 1 GHz over DC (dB)                       8.64        8.62        7.92        at least 6
CTLE DC gain (dB)                                      -1.72       -1.34       -2.16
CTLE zero (MHz)                                        188         143         254
Front-end power, rx_term, ctle, bias_gen (mW)          3.45        3.14        3.67
Interpolator INL (degrees)                             3.79        3.77        4.14        at most 15
Interpolator non-monotonic steps                       0           0           0           0
Code 16 after code 0 (ps)                              252.6       252.4       250.7       234 to 266
Edge move across a quadrant step (codes)               0.49        0.68        0.55        at most 1.5
Extra or missing edges across quadrant steps           0           0           0           0
Slicer DAC span, code 0 and 63 (mV)                    -121, +121  -126, +128  -108, +108  at least 100 each way
=====================================================  ==========  ==========  ==========  ===================

The CTLE's output offset sigma over 30 mismatch samples at tt is 4.0 mV. The slicer's raw offset sigma is about
14 mV in an exploration deck of 12 samples at tt, against the plan's 8 mV, and the slicer bench of the
specification's trimmed-offset row is not built. The DAC spans above come from the lane's DAC table run without
mismatch. Two rows are not met. The clock-pin crossings of the lane sit up to 8.9 ps from the clock-network run's
table at ss_hot, because the table run sweeps the codes and the clock network settles slowly after each step. The
edge check takes the slicer input at the clock-pin crossing and leaves out the slicers' aperture delay, and wrong
edge bits are consistent with decisions resolved 7 to 29 ps after the crossing.

The lane compares 127 PRBS7 bits after an 80-bit preamble at each corner. Such a short run proves no low error
rate, and ngspice's devices are silent in transient, so the lane shows function and eye opening only.

7. Verification
---------------

The sign-off configuration (signoff/meander_eye.toml) runs the following benches at every corner.

=======  ===================================================================================  =================
Bench    Contents                                                                             Rows
=======  ===================================================================================  =================
ctle     AC deck of termination, CTLE and bias loaded by four slicer pairs; output offset     ctle_boost,
         with cal_short high, over 30 mismatch samples at tt                                  ctle_output_offset
pi       One mixer and two buffers loaded by slicer clock pins, stepped over 64 codes and     pi_monotonic,
         across each quadrant boundary at eight output phases; measured by pi_meas            pi_inl, pi_quarter_delay,
                                                                                              pi_step_glitch,
                                                                                              pi_extra_edges
lane     Front-end di-bit run, DAC table run, clock-network run over 64 codes, code           prbs_typical,
         calculation, then the whole lane with a PRBS7 through the channel; measured by       prbs_typical_bits,
         lane_check                                                                           prbs, prbs_bits,
                                                                                              eye_height, energy,
                                                                                              clock_alignment,
                                                                                              edge_errors
=======  ===================================================================================  =================

The planted fault ctle_cs_to_ground ties the degeneration capacitor from one source to ground instead of across
the sources, and must fail ctle_boost. The unit tests (make test) cover the waveform reader, the interpolator code
map, the di-bit extraction and code calculation, the DAC and clock tables, the lane measurements, the interpolator
measurements, the transmitter and the channel check. The channel check (make test-channel) holds SDD21 at 1 GHz
within 0.3 dB of 14 dB and compares the channel's pulse response with an inverse FFT of its S21.

The design decks benches/deser.sp and benches/slicer_timing.sp are run by hand while designing and gate nothing.
The slicer bench with its mismatch trim search, the bit-by-bit model, the logic and its flow, and the layout are
not built, and their rows stand in signoff/pending.

8. Channel and bench
--------------------

The channel is the project's own model of an edge-coupled stripline pair, 28 inches long with 50 ohm odd-mode
impedance, 14.0 dB SDD21 at 1 GHz (doc/img/channel_loss.png). It is written by gen/channel.cpp as 48 sections of
a lossless coupled line and a lumped cell with skin-effect and dielectric branches. No standard is claimed. The
transmitter gives 800 mVppd into a matched load, 30 ps edges, 50 ohm a side, at a common mode of 1.08 V. The bench
clocks are 1 GHz quadrature sources with 40 ps edges behind 50 ohm.
