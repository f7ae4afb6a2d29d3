.. ============================================================================
.. datasheet.rst  meander-eye receiver slice datasheet
.. ============================================================================

meander-eye 2 Gb/s NRZ receiver slice
=====================================

1. Design
---------

meander-eye receives 2 Gb/s NRZ over a lossy board trace on SKY130 at 1.8 V. The pads carry ESD diodes and a
100 ohm res_high_po termination to a common mode of 0.6 vdd. A one-stage source-degenerated CTLE with an LVT input
pair and a constant-gm bias restores the high frequencies and leaves the first post-cursor h1 near 15 % of the main
cursor at tt. The equalised signal is sampled at half rate by four slicer pairs, two for data and two for edges.
Each pair holds a +h1 and a -h1 StrongARM slicer, and a mux steered by the other path's latched decision picks one,
so the first DFE tap is taken speculatively and its loop never has to close within one UI. Each slicer has a 6-bit
current DAC that sets offset trim and threshold together, referred to the input common mode by a servo. Even and
odd paths keep separate thresholds, so transmitter duty-cycle distortion is not averaged away.

Two current-mode phase interpolators, one for data and one for edges, place the four sampling phases from the
bench's 1 GHz quadrature clocks. Each drives one differential CML-to-CMOS buffer, whose complementary outputs give
clk0 and clk180 (data) or clk90 and clk270 (edges). Separate outputs of the same buffers drive the deserialisers and
the divider, so the four slicer clocks carry equal loads. Four 1:4 latch deserialisers bring the streams to
250 MHz, where each word holds eight data and eight edge bits in time order.

The training logic rx_logic (SystemVerilog) pairs the 250 MHz words into 16-bit words on a 125 MHz word clock,
nulls the offset of every slicer, recovers the clock with an Alexander phase detector and a second-order loop, sets
the four data thresholds from a margin scan on a PRBS7 checker, and drives every control of the macro. A C++
bit-by-bit model of the analog lane runs around the Verilated logic, and the lane's codes for the transistor runs
come from the logic trained on that model.

The block diagram is shown below.

::

    pad_p/n  +---------+   +------+ vin_p/n +-----------------+  dec  +------------+  q_*[3:0]  +----------+
    --ESD--->| rx_term |-->| ctle |-------->| slicer_pair x4  |------>| deser_1to4 |----------->| rx_logic |--> rx_data
             | 100 ohm |   | CTLE |         | +h1/-h1 and mux |       | x4         |  clk250    | (RTL)    |    locked
             +---------+   +------+         +-----------------+       +------------+  +-------->|          |    fault
                              ^                ^ clk0 clk90 clk180 clk270  ^ *_deser  |         +----------+
                        +----------+  +-------------+  +----------+       +---------+ |              |
    ck I/Q 1 GHz ------>| pi_mixer |->| cml2cmos x4 |  | bias_gen |       | clk_div |-+              |
                        | x2       |  | diff. + DCC |  | gm + I*R |       +---------+                |
                        +----------+  +-------------+  +----------+                                  |
                              ^ cell and sign controls, trim codes, cal_short, force_en/val          |
                              +----------------------------------------------------------------------+

2. Pins
-------

2.1 Analog macro
~~~~~~~~~~~~~~~~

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
{vdd}, so the decks connect the supply pin of rx_lane to a net of another name.

Each 250 MHz word is d0 e0 d1 e1 ... d7 e7 in time order, with d(2k) = q_data_even_k, e(2k) = q_edge_even_k,
d(2k+1) = q_data_odd_k and e(2k+1) = q_edge_odd_k. The edge bit e_k lies between d_k and d_(k+1).

2.2 Training logic
~~~~~~~~~~~~~~~~~~

The pins of rx_logic are listed below. Bit k of each q stream is the k-th sample of that stream in the half-word.

=================================  =========  ===================================================================
Pin                                Direction  Function
=================================  =========  ===================================================================
clk250                             in         250 MHz word clock from the macro's divider
rst_n                              in         Asynchronous reset, active low
q_data_even, q_data_odd [3:0]      in         Data bits of the even and odd paths, valid at clk250 falling
q_edge_even, q_edge_odd [3:0]      in         Edge bits after the even and odd data bits
clk_word                           out        125 MHz word clock, clk250 divided by two, from word_clock_buffer
cell_data [15:0]                   out        Data interpolator cell controls, high puts a cell on Q
sign_i_data, sign_q_data           out        Data interpolator phasor signs
cell_edge [15:0]                   out        Edge interpolator cell controls
sign_i_edge, sign_q_edge           out        Edge interpolator phasor signs
code_p_*, code_m_* [5:0]           out        Trim DAC codes of the eight slicers, offset binary, 63 the most
                                              positive threshold
cal_short                          out        Ties the CTLE inputs together for the offset null
force_en, force_val                out        Force every mux to one slicer, force_val high takes the +h1 slicer
rx_data [15:0]                     out        Received data word on clk_word, bit 0 the earliest
rx_valid                           out        High while the logic is locked
locked, fault                      out        Status, from flops on clk_word
reg_write, reg_addr [5:0],         in         Register write port, sampled on clk_word rising
reg_wdata [15:0]
reg_rdata [15:0]                   out        Read of reg_addr, registered on clk_word rising
=================================  =========  ===================================================================

The slicer index k (0 to 7) runs data_even_p, data_even_m, data_odd_p, data_odd_m, edge_even_p, edge_even_m,
edge_odd_p, edge_odd_m. Every output to the macro leaves from a flop on clk250, and locked, fault, rx_data,
rx_valid and reg_rdata from flops on clk_word.

3. Registers
------------

The registers below are on the word clock. Addresses 0x00 to 0x1F hold the fixed map, and time-outs, scan settings
and results follow from 0x20. A word is one clk_word cycle of 8 ns. reg_rdata shows the register that reg_addr
selected at the previous clk_word rising edge.

=======  ===============  ====  ==========================================================================  ========
Address  Name             Mode  Fields                                                                      Reset
=======  ===============  ====  ==========================================================================  ========
0x00     CONTROL          rw    [0] train, [1] restart (self-clearing), [2] override, [3] prbs_check        0x0009
0x01     STATUS           r     [3:0] state, [4] locked, [5] fault, [9:6] cause, [12:10] slicer index
0x02     PHASE            r     [5:0] p, [13:8] data interpolator code
0x03     H1_INIT          rw    [5:0] h1_init in DAC steps from a slicer's null code                        2
0x04     GAINS            rw    [3:0] proportional shift, [7:4] integral shift, [11:8] and [15:12] the      0xC6A5
                                same while scanning
0x05     SCAN             rw    [3:0] inner offset, [7:4] outer offset, [11:8] held with no function,       0x3EC6
                                [15:12] least errorless codes at offset 0
0x06     OFFSET           rw    [5:0] data-phase offset in override, two's complement                       0
0x08-0F  CODE_k           r     [5:0] present code of slicer k, [13:8] its null code
0x10-13  ERRORS_j         r     Checker errors, j = 2 path + previous bit, saturating
0x14-15  BITS_LO, _HI     r     Bits checked, 32 bits
0x16-17  TIMER_LO, _HI    r     Words since reset, 32 bits
0x18-1F  OVERRIDE_k       rw    [5:0] code of slicer k in override                                          31
0x20     COMMAND          w     [0] clear the checker's counters
0x21     NULL_TIMEOUT     rw    Offset null time-out, words                                                 750
0x22     ACQ_TIMEOUT      rw    Acquisition time-out, words                                                 1000
0x23     SCAN_TIMEOUT     rw    Threshold scan time-out, words                                              3000
0x24     TOTAL_TIMEOUT    rw    Bring-up time-out from the start of the null to run, words                  4750
0x25     DWELL            rw    [7:0] words counted a step, [11:8] flush words before them                  0x410
0x26     WINDOW           rw    [7:0] words away from offset 0, [15:8] tracking words at offset 0           0x2040
0x27     NULL_WORDS       r     Words spent in the last offset null
0x28     ACQ_WORDS        r     Words spent in the last acquisition
0x29     SCAN_WORDS       r     Words spent in the last threshold scan
0x2A     LOCK_WORDS       r     TIMER_LO at the last entry to run
0x2B     LOCK_LOSSES      r     Losses of lock in run, saturating
0x2C     FREQUENCY        r     Integrator, two's complement, 2^-16 code a word
0x2D     SCAN_RESULT      r     [3:0] data slicers whose threshold came from band ends at code 0 or 63,
                                [11:4] score level of data slicer d at [5+2d:4+2d] (0 offset 0, 1 inner,
                                2 outer)
0x2E     GENERATOR        r     Present word of the PRBS7 generator
0x2F     EDGE_CODE        r     [5:0] edge interpolator code
0x30-33  TIE_d            r     [5:0] low and [13:8] high end of the tie of data slicer d
0x34     BAND_SELECT      rw    [4:0] band to read: 4 i + d, offset index i (0, +inner, -inner, +outer,      0
                                -outer) and data slicer d
0x35     BAND             r     [5:0] low and [13:8] high end of the selected band, [15] found
=======  ===============  ====  ==========================================================================  ========

In override the eight trim codes come from OVERRIDE_k and the data phase from OFFSET, the loop keeps tracking, and
the checker runs when prbs_check is set. With train low the sequencer stays in its reset state.

4. Clocking and retiming
------------------------

4.1 Interpolator code
~~~~~~~~~~~~~~~~~~~~~

One code is 15.625 ps, 1/32 UI. A higher code gives a later clock, code 0 puts a mixer's output on I and code 16
on Q. For code c, with quadrant q = c / 16 and k = c mod 16, cells 0 to k-1 are high (on Q) in quadrants 0 and 2,
and cells k to 15 in quadrants 1 and 3. sign_i is high in quadrants 1 and 2 and sign_q in quadrants 2 and 3. A sign
changes in an update of its own while its phasor carries no cell, so every update toggles one control. The data
mixer runs at code p plus the scan offset and the edge mixer at p + 16.

4.2 Clock buffers and mixer bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane carries a differential buffer with its gain stage on each mixer, and the resistor-replica mixer bias
(spice/cml2cmos.sp and spice/bias_gen.sp). They replace the first lane's single-ended, AC-coupled inverter chains,
each biased by its own replica, whose trip-point mismatch became skew and duty error.

Each buffer (spice/cml2cmos.sp) takes its mixer's output on an NMOS pair of 8/0.5 um with a 200 uA tail. PMOS and
NMOS mirrors of the two side currents swing two stage nodes nearly rail to rail in opposite directions from the one
crossing of the mixer output. Restoring inverters, joined by a cross-coupled pair of a third of their strength,
drive separate slicer and deserialiser outputs. A duty-cycle loop filters the mean levels of out and outb over about
20 ns, amplifies their difference by about 8 and steers a 120 uA trim pair on the stage's diode nodes. The loop
corrects the difference between the duty cycles of the two outputs. An error common to both is not corrected.

The buffer's pins are listed below.

===========  =========  ==============================================================================
Pin          Direction  Function
===========  =========  ==============================================================================
inp, inn     in         Mixer output, CML, common mode near vdd - 0.2 V
ibias        in         Gate line of the mixer's 20 uA reference device
out, outb    out        Slicer clocks in phase with inp and inn (clk0 and clk180, or clk90 and clk270)
outd, outdb  out        Deserialiser clocks in phase with out and outb
rst          in         Divider reset; while high the duty-cycle loop is held at zero correction
vdd, vss     supply     1.8 V supply and ground
===========  =========  ==============================================================================

With static clocks at the operating point the loop's filter starts saturated, and its full trim current then holds
the stage for 15 to 20 ns. The divider reset rst_div therefore shorts the two filter nodes and the amplifier
outputs, so the loop starts from zero correction and the clocks run from the first period after power-up. The first
clk0 edge came at 0.89, 1.22, 0.71 and 1.00 ns at tt, ss_hot, ff_cold and ss at 1.71 V, -40 C (a start-up copy of
benches/clock_buffer.sp, schematic). Each buffer takes 3.57 to 3.72 mW over the 30 samples of bench clocks at tt.

The mixers' swing is their tail current times a res_high_po load. Their two bias outputs of bias_gen now copy a
current set by a fixed share of vdd across a res_high_po replica, while the CTLE and the DACs keep the constant-gm
core. The following table gives the reference current and one mixer load from benches/mixer_bias.sp
(``make mixer-bias``, schematic). The swing is 56 times the product.

================================  ===============  ================  ================
Condition                         Reference (uA)   Load (ohm)        Product (mV)
================================  ===============  ================  ================
tt, 1.8 V, 27 C                   20.17            362.9             7.32
ss_hot, 1.71 V, 105 C             16.08            419.6             6.75
ff_cold, 1.89 V, -40 C            25.46            309.7             7.89
ss, 1.71 V, -40 C, high R and C   17.22            402.3             6.93
ff, 1.71 V, 105 C, low R and C    20.28            322.8             6.55
================================  ===============  ================  ================

The product still moves by about 10 % from tt, because the reference follows vdd and the replica and the loads
differ in width and head resistance.

4.3 Retiming
~~~~~~~~~~~~

One UI is 500 ps and every half-rate clock is 1 GHz. Even data is sampled on clk0 rising, the edge after it on
clk90, odd data on clk180 and the edge after the odd bit on clk270. The deserialiser clocks (clk0_deser to
clk270_deser) come from the buffers' outd and outdb outputs, and the edge nets carry balancing capacitance for the
latches they lack.

Each stream is captured by a latch that is open while its own slicer clock is low, so it forms a master-slave pair
with the slicer pair's decision latch. Even streams then pass an extra half-period latch, and all four are aligned
on clk0 before the 1:2 stages on clk500 and clk250. The divider runs from clk180_deser and is reset from rst_div.
The word read at the clk250 falling edge that follows clk0 falling edge N holds the samples of clk0 rising edges
N-7 to N-4.

The retiming of the odd edge stream at the far end of the margin scan is not met at ss_hot. The deserialiser deck
(benches/deser.sp, ``make rt1``, schematic) was run at ss_hot with the edge clocks and both edge streams 270.5 ps
late, which is an offset of -12 codes with 83 ps of interpolator mismatch. Its clock drivers are the deserialiser
drivers of the differential buffer, and the clk90 and clk270 deserialiser nets carry the lane's 57 fF. The
following table gives the wrong bits of each stream.

=========================  ==============  ==============  ==============  ==============
Decision delay (ps)        Data even       Edge even       Data odd        Edge odd
=========================  ==============  ==============  ==============  ==============
513                        0 of 44         0 of 44         0 of 44         12 of 44
543                        0 of 44         0 of 44         0 of 44         24 of 44
573                        0 of 44         0 of 44         0 of 44         24 of 44
=========================  ==============  ==============  ==============  ==============

The CDR's votes are frozen at non-zero scan offsets, so wrong odd edge bits there do not move the loop. Dropping the
transparent second latch from the odd streams needs a deserialiser cell without it, because deser_1to4 has no port
that bypasses the latch. The deck at other corners, and a scan of plus or minus 16 codes, are not run.

Crossing                                  Time allowed       Why it is safe
========================================  =================  ==================================================
rst_n to the clk250 domain                Asynchronous       Asserted at once, released through two clk250
                                                             flops
rst_n to the word domain                  Asynchronous       Asserted at once, released through two clk_word
                                                             flops
q_* from the macro to the capture flops   Half a clk250      Launched on clk250 rising, taken on clk250
                                          period (2 ns)      falling
Pairing registers (clk250) to the word    Half a word        The pairing registers change only on the clk250
register (clk_word)                       (4 ns)             edge where clk_word falls, flop to flop
Codes, mixer controls, cal_short and      Half a word        The output flops are enabled on the clk250 edge
force (clk_word) to the clk250 output     (4 ns)             where clk_word falls, and the codes pass one
flops                                                        mux whose select is a flop
word_phase to clk_word                    Clock path         The divider flop's only load is the buffer
reg_write, reg_addr, reg_wdata            One word (8 ns)    Driven by the host from clk_word and sampled on
                                                             clk_word rising
========================================  =================  ==================================================
=======
The whole transistor lane with its real slicer pairs retimes every stream correctly at data offsets of -12, 0 and
+12 codes at tt and ss_hot, without interpolator mismatch (bench scan_lane of section 6.10, schematic, commit
3ae3501). build/bin/retiming_check compares each deserialised bit with its own pair's dec output at the next rising
edge of the pair's clock after the edge that took the bit, where the capture latch closes, so that a slip is a bit
that differs from the decision it should have captured. Slots follow the word order, each edge bit taken by the
first edge clock after its data bit. Every word read from the 16th sent bit's arrival at the slicers to the last sent
bit is compared. The following table gives the slips of each stream, with the least time from a change of dec to
that clock edge.

=================  ===============  ===============  ===============  ===============
Corner, offset     Data even        Data odd         Edge even        Edge odd
=================  ===============  ===============  ===============  ===============
tt, -12            0 of 84, 589 ps  0 of 84, 600 ps  0 of 84, 566 ps  0 of 84, 628 ps
tt, 0              0 of 88, 630 ps  0 of 88, 630 ps  0 of 88, 387 ps  0 of 88, 492 ps
tt, +12            0 of 88, 623 ps  0 of 88, 622 ps  0 of 88, 560 ps  0 of 88, 638 ps
ss_hot, -12        0 of 84, 449 ps  0 of 84, 456 ps  0 of 84, 419 ps  0 of 84, 462 ps
ss_hot, 0          0 of 88, 501 ps  0 of 88, 500 ps  0 of 88, 432 ps  0 of 88, 421 ps
ss_hot, +12        0 of 88, 491 ps  0 of 88, 490 ps  0 of 88, 454 ps  0 of 88, 521 ps
=================  ===============  ===============  ===============  ===============

The threshold points of section 6.10 had no slip either. The edge streams' least times are shorter at offset 0,
where the edge slicers sample the transitions near their thresholds and resolve late. These runs leave out the 83 ps of interpolator mismatch that the deck above adds, and
data offsets of plus and minus 16 codes were not run on the lane.

4.4 Logic clocks and resets
~~~~~~~~~~~~~~~~~~~~~~~~~~~

rx_logic runs on clk250 and on the word clock clk_word. Two flops on clk250 divide it by two. word_enable_n
toggles, and word_phase takes its value on every edge, so word_phase is always its inverse. word_phase drives only
the kept sky130_fd_sc_hd__clkbuf_4 instance word_clock_buffer, whose output X is clk_word. The generated clock is
therefore defined on word_clock_buffer/X and never on a register's own output. The clk250 logic that works on
alternate cycles (the pairing of half-words and the output flops) is enabled from word_enable_n. Because the two
flops differ in sense and reset value, synthesis cannot merge them, and ``make yosys-read`` fails unless
word_phase connects its own flop and the buffer alone. Synthesis takes the buffer from the kit's Liberty, and
simulation takes a behavioural model (rtl/sim/sky130_fd_sc_hd__clkbuf_4.v).

rst_n is asserted asynchronously in both domains and released in each through two flops clocked by that domain's
clock. The divider is held low in reset, so clk_word stops low and starts with the clk250 release, and the word
domain leaves reset on the third clk_word rising edge, six clk250 cycles after rst_n rises. Its first two edges
still see reset. Pipeline and word registers carry no reset. Flops that drive an output, and every control and
state flop, do.

Every crossing between the two clocks is listed below. Because clk_word is derived from clk250, all but the reset
release are synchronous and are timed against the generated clock.

========================================  =================  ===========================================
5. Blocks
---------

The blocks and their design points at tt are listed below. The power column gives a figure only where a run in the
project measured the block alone.

=============  ====  ============================================================================  ==========  ==============================
Block          Inst  Design point                                                                  Power (tt)  Run
=============  ====  ============================================================================  ==========  ==============================
rx_term        1     200 fF MIM pads, ESD diodes, 2 x 50 ohm res_high_po, vcm 1.08 V, 2 pF
ctle           1     LVT pair 4 x 6/0.15, 2 x 0.9 mA, R_L 400 ohm, R_S 497 ohm, C_S 3.22 pF
bias_gen       1     Constant-gm core for CTLE and DACs, resistor-replica reference for mixers
slicer_pair    4     StrongARM, LVT pair 6/0.3, trim pair 2/0.3, 6-bit DAC, servo, neutralisers    0.98 mW     benches/slicer_timing.sp
pi_mixer       2     Rounding input buffers, 16 unit cells, res_high_po load                       3.62 mW     bench pi
cml2cmos       2     Differential stage, duty-cycle loop, separate deserialiser outputs            3.23 mW     bench pi
deser_1to4     4     Capture latch on the slot's edge, extra latch on even streams, 1:2, 1:2
clk_div        1     Synchronous 2-bit counter on clk180_deser, reset by rst_div
=============  ====  ============================================================================  ==========  ==============================

Every power figure is from the schematic. Bench clocks gives 3.20 to 3.34 mW for each buffer over 30 mismatch
samples at tt. The slicer pair's figure comes from the design deck benches/slicer_timing.sp, which gates nothing,
and was taken before the latch, precharge and output buffers were resized for the drawn wiring. It has not been
run since.
The whole lane's energy is in section 10, from a lane run on the first lane's four single-ended buffers of 0.76 mW
each. The two differential buffers add about 3.4 mW, about 1.7 pJ/bit, which is an estimate from the block figures
and not a lane run.

5.1 Slicer pair
~~~~~~~~~~~~~~~

A 6-bit current DAC pulls the trim pair's gates apart, and the input that balances the trim pair's current
difference is the slicer's threshold. The DAC sinks c units from trim_p and 63 - c from trim_n, so code 63 gives
the most positive threshold. The trim loads (res_high_po, 12.3 kohm) hang from an internal node, which a servo
holds so that the mean of the two trim gates sits on the input common mode. The servo senses the common mode by a
200 kohm divider from the two inputs, compares it with a replica of the trim gates' mean, and sets the node through
a PMOS pass device. The hold capacitors return to that node, so above the servo's bandwidth the trim gates follow
the supply as the CTLE's outputs do. A device with source and drain on each integrating node and its gate on the
opposite input returns the kick of one slicer to the other input, which leaves the disturbance common to both.

The pair's thresholds in bench dac (one pair at the CTLE's idle output common mode, no mismatch, schematic,
``signoff sim signoff/meander_eye.toml dac --corner X``) are given below.

=================================================  ==========  ==========  ==========
Figure                                             tt          ss_hot      ff_cold
=================================================  ==========  ==========  ==========
Threshold at code 0 (mV)                           -135.7      -146.0      -122.8
Threshold at code 16 (mV)                          -65.5       -71.6       -59.1
Threshold at code 48 (mV)                          +69.0       +75.4       +62.4
Threshold at code 63 (mV)                          +135.8      +146.4      +122.8
=================================================  ==========  ==========  ==========

At tt the threshold at code 48 is 67.5, 69.0 and 70.6 mV with vdd at 1.71, 1.80 and 1.89 V (bench dac with
``--at vdd``). The step from code 31 to 32 is short (1.96 mV at tt against a mean step of 4.3 mV), so the raw offset,
taken half a mean step below code 32, reads about 1.2 mV low. The DAC stays monotonic. With the neutralisers the
+h1 slicer's threshold at code 32 moves by about 0.6 mV at tt and 1.2 mV at ss_hot with the -h1 slicer's decision,
against about plus or minus 5 mV without them (operating-point bisections in the circuit of bench dac).

The decision latch runs on a copy of the slicer clock delayed by two inverters in the pair (126 to 143 ps at tt, 194
to 198 ps at ss_hot, 86 to 105 ps at ff_cold), so it closes well after a late slicer decision and reopens after the
deserialiser's capture latch has closed. The design deck benches/slicer_timing.sp gives a clock-to-dec delay of
388.8 ps at tt, 531.9 ps at ss_hot and 286.3 ps at ff_cold for a 10 mV input, and the mux output reaches the
decision latch 353 ps before its delayed clock closes it at ss_hot (schematic). In benches/slicer_decision.sp every
bit 5 mV or more beyond the threshold reaches the deserialiser at all three corners.

6. Training
-----------

6.1 Sequencer
~~~~~~~~~~~~~

After reset, with train set, the sequencer runs the offset null, the acquisition, the threshold scan and then stays
in run. Each state ends with a test of its own result. A failed test or a time-out stops it in the fault state,
with its cause in STATUS, until restart is written or train is cleared. The states are listed below.

=====  ========  =====================================================================================  =========
Code   State     Test that ends it                                                                      Time-out
=====  ========  =====================================================================================  =========
0      reset     Leaves at once while train is set
1      null      Every slicer finds two adjacent codes of opposite ones majority                        6 us
2      acquire   Two 64-word windows in a row, after the first, each with at least 20 % transitions     8 us
                 and early and late votes balanced within 1/8 of their sum
3      scan      Every data slicer has at least SCAN[15:12] errorless codes at offset 0                 24 us
4      run       A 64-word window with more than 90 % one-sided votes (of at least 16), under 20 %
                 transitions, or the checker out of step while prbs_check is set is a loss of lock,
                 which returns to acquire with the thresholds kept
15     fault     Stays until restart or train low
=====  ========  =====================================================================================  =========

The bring-up as a whole, from the start of the null to run, has a time-out of 38 us. The budgets are 3, 4 and
20 us for the null, the acquisition and the scan. The fault causes are listed below.

=====  ============================  =========================================================================
Cause  Name                          Meaning
=====  ============================  =========================================================================
0      none
1      offset out of range           A slicer found no pair of adjacent codes with opposite majorities, its
                                     index in STATUS[12:10]
2      null time-out                 The null did not end within NULL_TIMEOUT
3      no transitions                Acquisition timed out with fewer than 20 % transitions in its last window
4      votes unbalanced              Acquisition timed out with transitions but votes out of balance
5      too few errorless codes       A data slicer's errorless band at offset 0 is narrower than SCAN[15:12]
                                     codes or missing, its index in STATUS[12:10]
6      scan time-out                 The scan did not end within SCAN_TIMEOUT
7      bring-up time-out             Run not reached within TOTAL_TIMEOUT
8      checker not synchronised      No clean PRBS7 within 256 words at the start of the scan
=====  ============================  =========================================================================

A window's tests are made from registered totals and take effect three words after the window ends. A write of
restart, a cleared train and the null, scan and bring-up time-outs abort the engine, and from the next word every
slicer is back at its null code until the next null starts. Reset and the word clock are described in section 4.4.

6.2 Offset null
~~~~~~~~~~~~~~~

The null sets cal_short and force_en. The four +h1 slicers are searched at once with force_val high, then the four
-h1 slicers. Each slicer runs a binary search of its DAC in six steps and then measures the unseen neighbour of the
result. A step holds its code for 4 flush words, adds the ones of 16 words (128 samples) into registered sums and
records the result in one more word, 21 words in all. The null passes where two adjacent codes give a ones and a
zeros majority, and keeps the one whose count lies nearer to half. A noisy pair is followed by at most two walks of
one code each, and a slicer with no such pair is out of range. A step that leaves a pair to judge takes two words
more. A pass takes seven to nine steps, so the null takes 298 to 390 words (2.4 to 3.1 us). The data slicers then
start at their null codes plus and minus h1_init, and the edge slicers at half of it.

6.3 Clock recovery
~~~~~~~~~~~~~~~~~~

Every transition between two data bits gives a vote from the edge bit between them. The vote is early when the edge
bit equals the bit before the transition, which raises p, and late when it equals the bit after. The word's last
edge is voted in the next word against its d0. The vote sum v of a word drives a proportional path of
v 2^(16-Kp) and an integrator of v 2^(16-Ki) a word, in units of 2^-16 code, with Kp = 5 and Ki = 10 (6 and 12
while scanning). The integrator saturates at 2^14 units (0.25 code a word, 488 ppm), and p moves by at most one
code a word. Each interpolator chases its target by one code an update, and a step that moves a cell and a sign
takes two updates. While the data interpolator is away from offset 0, the proportional path and the integrator
update stop, and the stored frequency keeps moving p.

The loop is pipelined so that every path in the word domain starts from a flop. The data and edge words are
registered on clk_word, the vote counts and the scaled vote sum are registered a word later, and the step (the
stored frequency of the previous word plus the proportional term, clamped) is registered before it is added to the
phase. The hold at non-zero offsets is registered too. The stages are listed below, counted from the clk250 edge
on which the macro launches the first half-word of a word.

==================================  ==============  ===========================================================
Stage                               clk250 cycles   Register
==================================  ==============  ===========================================================
Capture and pairing                 2               capture flops (clk250 falling), pairing registers
Word register                       3               data_word, edge_word on clk_word
Votes                               5               early, late and transition counts, scaled vote sum
Step                                7               step and stored frequency
Phase                               9               phase, p
Interpolator controls               11              cell and sign flops of the data and edge mixers
Pins                                12              clk250 output flops
==================================  ==============  ===========================================================

A vote therefore reaches p 6 clk250 cycles (3 words) later than in the loop without the vote, word and step
registers. The model adds its own 2 clk250 cycles of macro latency, so in the logic bench p takes its first step
after a reversal of the votes 11 clk250 cycles after the reversal, and the stored frequency turns 2 cycles
earlier (case loop_latency). With the longer loop a proportional shift of 4 let p spread over six codes while
tracking at 0 ppm (model, tt), so Kp is 5, which keeps p on two adjacent codes.

6.4 Threshold scan
~~~~~~~~~~~~~~~~~~

The scan sets the four data thresholds from the checker's error counters. At each offset of a grid of data-phase
offsets (0, plus and minus 6, plus and minus 12 codes) all four data slicers search their errorless band at once,
each on the counter of its own path and previous bit. At offset 0 and plus and minus 6 a search probes first the
ends of the band found at the previous offset on the same side (codes 0 and 63 at offset 0), because there they are
often beyond reach. At the outer offsets the search is bounded by the slicer's tie of the inner level, because only
its overlap with that tie counts, and the middle is probed first. When the middle probe fails, the upper and then the
lower quarter point are probed before the band is given up, because a narrow band can lie off the middle. An open end
is then bisected. The band found at an offset bounds the search at the next offset out, because the eye narrows
outward.

A probe holds its codes for 4 flush words, adds the errors of 16 words into registered counts and is judged in one
more word, 21 words in all. While a probe counts, one copy of the search logic works out each slicer's next probe
for both outcomes, so the next probe leaves in the judging word. At a non-zero offset at most 64 words are spent
from the arrival at the offset, so three probes fit, and 32 words of tracking at offset 0 follow before the next
visit. The interpolator moves one code a word, so each visit also pays the transit out and back. During the scan the
checker counts only the first wrong bit of a burst and does not resynchronise.

A threshold is scored by the smaller of its two phase margins about offset 0, on the grid, so an errorless outer
offset counts as the top score, at least 12 codes. The codes of the best score are the overlap of the bands out to
that offset (the tie). When only one outer band overlaps the inner tie, the tie shrinks to that overlap. A band end
at code 0 or 63 is beyond reach and errorless, never a fault.

Within the tie the threshold is the vertical centre of the slicer's conditioned eye at offset 0, which is plus or
minus h1 at the sampling phase. The rule takes the first of the following whose bands are all in reach, and rounds
half up:

1. the middle of the band at offset 0;
2. the mean of the centres of the bands at plus and minus 6 codes, since h1 changes nearly linearly with phase there;
3. the mean of the centres of the bands at plus and minus 12 codes.

When none is, the outer pair is taken with its ends at codes 0 and 63, and SCAN_RESULT flags the slicer. A threshold
outside the tie is moved to the tie's nearer end. The slicers are worked one at a time in five registered stages of
one word each. A slicer whose band at offset 0 is missing or narrower than three codes is a fault (cause 5). The
chosen codes are then held for one more probe at offset 0 (4 flush words, 16 counted and one judging word), and any
error or loss of step there is also cause 5, because a probe of 16 words can pass a closed eye by chance.

Each edge slicer pair then takes half the lift of the data pair that is steered by the same bit: the even edge
pair follows the odd data pair, the odd edge pair the even data pair, each relative to its own null code.

The scan's budget is given below in words for the default settings. A visit at offset o costs 2|o| words of
transit, up to 63 words of probes and 32 words of tracking, with about three words of state changes. The quarter
probes keep every offset within the probe counts given, because the bisection that follows a quarter point spans a
quarter of the band.

=================  ===================================================  ==============  ==================
Offset             Probes                                               Typical eye     Longest search
=================  ===================================================  ==============  ==================
0                  both ends beyond reach: 2; else up to 13             42              273
+6 and -6          both ends beyond reach: 2 each; else up to 13 each   2 x 89          2 x 508
+12 and -12        middle, then bisection of both ends, up to 12 each   2 x 488         2 x 488
Thresholds         four slicers, five words each, and the store at 0    21              21
Confirmation       chosen codes at offset 0                             21              21
Total                                                                   1238 (9.9 us)   2307 (18.5 us)
=================  ===================================================  ==============  ==================

The longest search is an eye inside the reach at every offset, 2307 words or 18.5 us at -200 ppm, against the
20 us budget and the 24 us time-out (3000 words). The wait for the checker at the start of the scan is not counted,
because the checker is normally in step when acquisition passes. At plus or minus 200 ppm the stored frequency
moves p by about one code every ten words, and those steps merge with the scan's own, so the budget holds.

The scan times below were measured on the model at tt with the typical block data of tests/cases/model_tt, and
every run locked with 0 errors in 32000 bits after lock. The first two rows are logic_bench cases, the third is
``make logic-scan-sweep`` (swings of 0.3 to 2.0 at plus and minus 200 ppm, 0 and 5 % duty-cycle distortion) and the
last is ``make logic-extension-sweep`` (seeded h1 of 15 % of the main cursor and more, null codes and swings).

==========================================================================  ====  ============
Run (model, tt)                                                             Runs  Longest scan
==========================================================================  ====  ============
p4_budget_h1_15pct: h1 15.0 % of main, null codes 35, 26, 37, 33            1     14.07 us
p4_budget_null_54_44: h1 23.0 %, data_even_p at code 54, data_odd_m at 44   1     15.83 us
Swings 0.3 to 2.0, plus and minus 200 ppm, 0 and 5 % DCD                    36    17.56 us
h1 of 15 % of main and more, seeded null codes and swings                   440   18.14 us
==========================================================================  ====  ============

In 405 of the 440 runs of the last sweep at least one data slicer took its threshold from band ends at a code
limit.

The found thresholds are compared below with h1 at the sampling phase, as the model prints them (found_h1 against
the di-bit h1 on the clock column that each path samples, build/bin/model, seed 1). The block data is that of
tests/cases/model_tt and the sets that the CI run's model bench made at each corner (schematic block runs). The
design review's DR3 test allows 3 DAC steps.

=====================================  ==================  ==================  ==========  ==========
Block data (model)                     Even: found / h1    Odd: found / h1     Even        Odd
=====================================  ==================  ==================  ==========  ==========
tests/cases/model_tt                   26.3 / 38.6 mV      26.3 / 43.8 mV      -2.7 steps  -3.9 steps
CI run, tt                             21.8 / 38.1 mV      26.1 / 42.1 mV      -3.7 steps  -3.6 steps
CI run, ss_hot                         37.2 / 65.6 mV      44.2 / 62.2 mV      -6.0 steps  -3.8 steps
CI run, ff_cold                        11.7 / 24.5 mV      17.6 / 30.1 mV      -3.2 steps  -3.1 steps
=====================================  ==================  ==================  ==========  ==========

Over seeds 1 to 5 the figures run from -2.1 to -3.9 steps on tests/cases/model_tt, -3.2 to -3.7 at tt, -3.8 to
-6.4 at ss_hot and -2.8 to -3.3 at ff_cold, so the test is missed. Every one of those 20 runs locked within 18.5 us
at plus and minus 200 ppm with 0 errors after lock. On all of this block data the band at offset 0
is beyond reach, and for the +h1 slicer so is the top of every band at negative offsets: the lowest one after a one
does not fall when the sample moves towards the previous bit, which is also a one (277 mV at -12 codes in the
model's noiseless eye on the CI run's tt block data, against a reach of 140 mV). The -h1 slicer's highest zero after a zero behaves the same way. No symmetric pair is
then in reach, and the outer pair's clipped ends put its mean below the centre by more than the curvature of h1
puts it above. With the swing halved the band at offset 0 lies in reach, and the found h1 is within 0.5 steps of h1
(logic_bench s8_h1_swing_half, model, tests/cases/model_tt).

6.5 Checker
~~~~~~~~~~~

The checker predicts each bit from the received bits until two clean words in a row (not all zero) are seen, then
runs free from its own state, so a wrong bit is counted once, against its path and its previous bit. It
resynchronises after four words in a row with six or more errors, except during the scan, where it counts only the
first wrong bit of a burst. The polynomial is x^7 + x^6 + 1.

6.6 Training times on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following times come from the logic bench (``signoff sim signoff/meander_eye.toml logic``), which runs the
Verilated logic on the model with the typical block data of tests/cases/model_tt, made by the model bench at tt on
the present design (schematic block runs). Every figure is from the model, in a run of bash benches/logic/logic.sh
on the RTL of commit dcd95de with the block data of commit af3a67a.

=====================================  ===========  ===========
Figure                                 +200 ppm     -200 ppm
=====================================  ===========  ===========
Offset null (us)                       2.36         2.36
CDR acquisition (us)                   2.06         1.55
Threshold scan (us)                    11.43        11.41
Reset to locked (us)                   15.92        15.38
Errors in 32000 bits after lock        0            0
=====================================  ===========  ===========

The sweep of ``make logic-scan-sweep`` (model, the same block data, swings of 0.3 to 2 times typical, plus and
minus 200 ppm, 0 and 5 % duty-cycle distortion, 36 runs) locked in every run, and its longest scan took 17.26 us.
From start codes 0, 16, 32 and 48 at plus and minus 200 ppm the logic locked in 14.1 to 15.9 us with 0 errors in
32000 bits after lock (logic-bench cases dr1_start_code_0 to dr1_start_code_48). A restart written in any state,
and train cleared in the null or the scan and then set again, led to lock in 15.3 to 15.4 us.

On the block data of the last CI run at the three corners (build/bin/model --blocks with its default seed, model)
the pipelined loop of section 6.3 locked as follows, beside the RTL of commit 7f27eb0 on the same data.

=========================  ===============  ===============  ===============
Reset to locked (us)       tt               ss_hot           ff_cold
=========================  ===============  ===============  ===============
+200 ppm, commit dcd95de   15.91            15.92            15.39
-200 ppm, commit dcd95de   15.40            15.90            15.39
+200 ppm, commit 7f27eb0   15.90            17.13            15.37
-200 ppm, commit 7f27eb0   15.38            16.40            15.34
=========================  ===============  ===============  ===============

Every one of these runs checked 10000 bits after lock without an error.
The times to lock on the present design at each corner are in section 10.

6.7 Margin scan through the registers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After lock, the host can map each data slicer's errorless region against threshold and data-phase offset through
the registers alone. With override set and train cleared, the sequencer rests in reset while the CDR and the checker
keep running, the slicers take their codes from OVERRIDE_k and the data mixer runs at p plus OFFSET. The errors of
a data slicer are read from the checker's counter of its own path and previous bit (ERRORS_j with j = 2 path + 1 for
a +h1 slicer and j = 2 path for a -h1 slicer).

build/bin/margin_scan runs this scan on the model (section 7) and sets it against the model's statistical eye.
It trains from reset at 0 ppm with seed 1, tracks 2000 words and takes the commonest p as the reference code. It
then copies CODE_k into OVERRIDE_k, writes CONTROL with override and prbs_check set and train clear, and raises the
integral shift GAINS[7:4] from 10 to 14. Each data slicer is scanned alone, the other seven holding their trained
codes, at every code from 0 to 63 and every offset from -16 to +16 codes from the reference. A point is visited up
to four times, and the register accesses of one visit are listed below.

====  ===========================  =================================================================================
Step  Register                     Action
====  ===========================  =================================================================================
1     OVERRIDE_k                   The slicer's code under test
2     PHASE, then OFFSET           The offset less p minus the reference, so that every visit samples at one code
3     PHASE                        Wait until the data mixer reaches its target, one code a word
4     DWELL                        Wait DWELL[11:8] flush words (4)
5     COMMAND                      Clear the counters, and wait one word for the clear to land
6     BITS_LO, PHASE               Count until BITS reaches 912 (57 words), the rest of the 64 words that
                                   WINDOW[7:0] allows away from offset 0 after the arrival
7     ERRORS_j, BITS_LO, PHASE     Read the counts and the code at the end of the count
8     OFFSET, OVERRIDE_k           Return to offset 0 and the trained code, then track WINDOW[15:8] words (32)
====  ===========================  =================================================================================

A visit whose sampling code left its aim between the start and the end of the count is run again, up to eight
times, because p still steps while the mixer sits at offset 0 and with the stored frequency. With the default
integral shift this moved the sampling code by up to 3 codes within a visit. A point is errorless when all four
visits checked their 3648 bits with no error on the slicer's own counter. A point stops at its first failing visit.
The range ends at half a UI, because beyond it the data slicers sample nearer the neighbouring bit, and the checker,
which resynchronises outside the engine's own scan, can take that bit as its own. The model leaves the retiming
out, and on the transistors the odd edge stream is retimed correctly only to 12 codes at ss_hot (section 4.3).

The statistical eye is that of section 7.1, with the block data's noise (CTLE and slicer in quadrature) and
jitter (1 ps rms), at the instants of the path's own clock table at the reference code plus the offset,
interpolated between codes, for the transmitter bits that the path takes, and conditioned on the slicer's previous
bit. The error rate of a condition is half the probability of a one below the threshold plus half that of a zero
above it. The contour is drawn at the rate that zero errors in a point resolve, one error expected in the bits of
the slicer's condition: 1/(1824 x 64/127) = 1.09e-3 after a 1 and 1.11e-3 after a 0.

Two kinds of edge are compared. At each offset the longest run of errorless codes gives a threshold edge at each
end that lies inside codes 0 to 63, midway between the thresholds (DAC table and offset) of the last errorless and
the first failing code. At each code the longest run of errorless offsets gives a phase edge half a code beyond
each end that lies inside the range. Each is set against the contour's crossing at the same offset or threshold,
bisected on a grid of 2 mV or 1 code. The distance is positive where the scan's errorless region reaches beyond the
contour. scan_edge_threshold_mv and scan_edge_phase_codes are the distances of largest size, with their sign,
worst over the two paths, and the means are given beside them. An edge of either that has no partner (a run that
reaches a code limit or the range's end, a contour beyond the DAC's reach or the range, or one of the two closed)
is counted as unmatched and left out of the figures.

The following table gives the scan at the three corners on the block data of the CI sign-off run on a clean clone
of commit d008e25 (the blocks folder of bench model at each corner, schematic block runs), and on the typical block
data of tests/cases/model_tt. Every figure comes from the model, run as ``make margin-scan MARGIN_BLOCKS=DIR
MARGIN_CORNER=CORNER`` with build/bin/margin_scan of commit bc71d0f. The CPU is that of the scan and of the eye,
on one thread.

====================================  ==============  ==============  ==============  ==============
Figure (model)                        tt              ss_hot          ff_cold         tt, model_tt
====================================  ==============  ==============  ==============  ==============
Reference code, clk0 on odd bits      56, yes         9, no           2, yes          57, yes
Noise (mV rms), jitter (ps rms)       0.83, 1         0.94, 1         0.70, 1         0.83, 1
scan_edge_threshold_mv                +14.2           -39.7           +14.6           +13.0
Even and odd paths (mV)               +13.8, +14.2    -39.7, +17.8    +13.3, +14.6    +13.0, +12.1
scan_edge_phase_codes                 +0.95           -2.35           +1.34           +1.08
Even and odd paths (codes)            +0.95, +0.95    -2.35, -2.33    +1.34, +1.22    +0.99, +1.08
Mean threshold distance (mV)          +3.5            +3.8            +5.1            +3.6
Mean phase distance (codes)           +0.15           +0.11           +0.28           +0.17
Threshold and phase edges compared    79, 436         76, 456         83, 424         82, 431
Unmatched edges                       86              38              100             49
Visits run                            32738           33019           34786           35018
Visits repeated, kept off aim         5169, 0         6725, 7         7051, 3         7588, 11
Scan CPU, eye CPU (s)                 68.8, 6.2       68.8, 6.8       75.9, 5.3       65.7, 6.0
====================================  ==============  ==============  ==============  ==============

The table above was made before the logic's loop was pipelined (section 6.3), the threshold rule changed (section
6.4) and the model took its jitter from the block data (section 7.3), and it was not made again at ss_hot and
ff_cold. On the logic of commit 84970f3 and the typical block data of tests/cases/model_tt as now committed (jitter
1.21 ps rms), ``make margin-scan`` gives a reference code of 56 with clk0 on odd bits, scan_edge_threshold_mv
-25.8 mV (even +14.6, odd -25.8), scan_edge_phase_codes +0.95 (even -0.95, odd +0.95), means of +2.6 mV and +0.13
code, 79 and 435 edges compared, 75 unmatched, and 37509 visits of which 9909 were repeated and 3 kept off their
aim (model, 51.8 CPU-s for the scan). doc/img/margin_scan_tt.png is drawn from this run.

The scan's edges lie on average 3.5 to 5.1 mV and 0.1 to 0.3 code outside the contour, which is the direction
expected, because the statistical eye treats the symbols as independent while PRBS7 holds only 127 patterns
(section 7.4). The worst threshold edge at ss_hot lies at -14 codes on the even +h1 slicer, where the eye's phase
edge runs almost along the threshold axis and the rate over much of the band lies near the resolved rate, so that
scattered failing codes split the band. The worst phase edges at ss_hot lie on the early side, at -13.5 codes
against a contour at -15.8 codes, for the even +h1 slicer at code 41 and the odd -h1 slicer at code 6.

The following runs check the settings on the tt block data of the CI run. The flush and the seed move the worst
figures within the scatter of the seed, and halving the search grids and the eye's voltage bin (``--fine``, on the
same scan table) moves no figure by more than 0.012 mV or 0.0005 code at any of the three corners.

=============================================  ================  ================  ================
Run (model, tt of the CI run)                  Threshold (mV)    Phase (codes)     Means
=============================================  ================  ================  ================
Seed 1, flush 4 words (as above)               +14.2             +0.95             +3.5 mV, +0.15
Seed 1, flush 8 words (53 counted)             -11.6             +0.95             +3.0 mV, +0.13
Seed 2, flush 4 words                          -17.0             +0.95             +3.0 mV, +0.14
Seed 1, grids and bin halved                   +14.2             +0.95             +3.5 mV, +0.15
=============================================  ================  ================  ================

``make plots-margin-scan`` runs the scan on tests/cases/model_tt and draws doc/img/margin_scan_tt.png with
scripts/plot_margin_scan.py. It shows the errorless points of each data slicer over the statistical eye's rate,
with the contour at the resolved rate, the 1e-12 contour and the DAC's reach (model, tt). The scan is a make
target and gates nothing in the sign-off.

6.8 Logic size
~~~~~~~~~~~~~~

The cell counts of rx_logic are given below, before and after the pipelining of section 6.3 and the clock and
reset structure of section 4.4. The module counts come from ``make logic-cells`` (Yosys read_slang with the
hierarchy kept, synth, dfflibmap and abc onto sky130_fd_sc_hd__ss_100C_1v60), and the flattened total from
``make yosys-read``. The figures of commit 7f27eb0 come from the same command run on that commit's rtl/, which
had no logic-cells target. threshold_engine.sv is the same file in both commits, so its difference comes from
synthesis alone.

===========================  ==============  ==============
Module                       7f27eb0         dcd95de
===========================  ==============  ==============
threshold_engine             11825           11949
regs                         1602            1614
sequencer                    1354            1371
cdr_filter                   1018            990
prbs7                        935             968
pi_controls (each of two)    337             279
word_2to1                    64              64
rx_logic (own cells)         279             364
Total, hierarchy kept        17751           17878
Total, make yosys-read       17614           17709
===========================  ==============  ==============


6.9 Size and timing of the threshold engine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold engine works its four data slicers' searches on one shared copy of the search logic, and their
thresholds on another, and it judges every step from registered sums. The cell counts below are Yosys's generic
cells after ``synth`` (``make yosys-read`` for rx_logic, and the same script with threshold_engine as the top), and
the sky130_fd_sc_hd cells after ``dfflibmap`` and ``abc`` onto the tt_025C_1v80 library for rx_logic and the
ss_100C_1v60 library for the engine.

==========================================  ================  ================
Count                                       Commit 7f27eb0    This release
==========================================  ================  ================
rx_logic, generic cells                     17,614            16,042
rx_logic, sky130_fd_sc_hd cells             14,948            14,068
rx_logic, cell area (um^2)                  125,300           132,900
threshold_engine, generic cells             11,983            10,035
threshold_engine, flip-flops                978               1,573
threshold_engine, sky130_fd_sc_hd cells     10,055            9,396
threshold_engine, cell area (um^2)          78,300            87,200
==========================================  ================  ================

The engine holds more flip-flops than before, because the planner keeps the decisions for both outcomes of every
slicer's step and the registered stages add their own, so its area grew while its logic shrank. An estimate of its
timing alone, with OpenROAD's global placement, repair_design and repair_timing at ss_100C_1v60, an 8 ns word clock,
a 5 % late derate and ideal clocks and ports, gave a worst slack of -20.2 ns before and -1.04 ns after. It is
not the project's flow and is not kept, so the flow rows of the logic stay open.

6.10 Margin scan points on the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The scan's phase limits and two thresholds beside the trained ones were run on the whole transistor lane and set
against the model at the same codes. ``make scan-lane`` writes build/scan_lane/CORNER.toml, the sign-off
configuration with one command bench added (scan_lane, benches/scan_lane.sh), and runs it with ``signoff sim`` at
tt and at ss_hot, so that the runs take the corner's header and schematic netlists as bench lane does. One corner
is run as ``make scan-lane-corner SCAN_LANE_CORNER=CORNER``, and ``SCAN_LANE_POINTS`` lists the points as
OFFSET:STEP.

Each run makes the block runs and the model run of bench model (benches/lane.sh), writes the trained codes with
build/bin/model as bench lane does, and runs build/bin/margin_scan on the same block data. Every point then gets a
folder of its own, where build/bin/scan_point writes its codes and the lane deck of bench lane runs on them. The
points are listed below.

=====================  ===================================================================================
Point                  Codes
=====================  ===================================================================================
offset_0_step_0        As trained
offset_m12_step_0      Data mixer 12 codes below the trained data code, edge code and thresholds as trained
offset_12_step_0       Data mixer 12 codes above, the rest as trained
offset_0_step_16       The four data slicers 16 DAC steps above their trained codes, the rest as trained
offset_0_step_m16      The four data slicers 16 DAC steps below, the rest as trained
=====================  ===================================================================================

A step of 16 is used for the thresholds, about 71 mV at tt and 75 mV at ss_hot. That is close to the 2 h1 between
the two slicers of a pair (79 mV at tt), which is the error a slicer meets when the other condition's threshold is
taken. The DAC cannot reach the eye's edge at offset 0, because the half eye is about 215 mV at tt against a reach
of 140 mV from the centre, so these points test the slicer pairs and their speculation far from a centred
threshold, where the model has no errors. A code moved outside 0 to 63 is an error of the point and is never
clamped.

Errors are compared as follows. The lane's figures are those of build/bin/lane_check over the 127 compared bits:
errors (data bits against the sent bits) and edge_errors (edge bits more than 10 mV from their threshold against
the sign of vin at the edge clock). The model gives two figures at the same data code and slicer codes. The first
is the scan table at the point, each data slicer errorless or not over the 3648 bits of its four visits (the scan's
reference moved by one UI where its loop locked with clk0 on odd bits, as the model's codes for the lane are).
The second is the statistical eye's rate at the lane's instants and thresholds, even bits on clk0, multiplied by
the compared bits of each slicer's condition and summed, the expected errors over the lane's 127 bits. The model
has no edge figure.

The following table gives the errors of each point on the transistor lane (schematic, bench scan_lane on commit
3ae3501, run as ``make scan-lane-corner`` at tt with the default points and at ss_hot with ``SCAN_LANE_POINTS="-12:0
12:0 0:0 0:16 0:-16"``) and the model's figures at the same codes. The lane's errors and edge
errors are counted by build/bin/retiming_check of commit 4f885fa, run afterwards on the lane record of each point's
folder, because bench lane's build/bin/lane_check aligns vin's sign at the data clocks with the sent bits, which
failed at ss_hot at -12 codes (11 of 64 preamble bits wrong) where the speculative slicers still decided most bits
correctly. retiming_check aligns the deserialised words on the preamble instead. Where lane_check ran, at every other
point, it gave the same errors and edge errors. The lane CPU is that of the lane deck alone, on a machine shared
with other runs, which is why it fell from run to run. A model figure of 0 means that every slicer's threshold lies
outside the statistical eye's spread of values.

=========================  ============  ===========  =============  ==============  =========  ==========
Corner, point              Lane errors   Lane edge    Model scan,    Model expected  Slips      Lane CPU
                           (of 127)      errors       slicers        errors          (all four  (s)
                                                      failing                        streams)
=========================  ============  ===========  =============  ==============  =========  ==========
tt, offset_0_step_0        0             0 of 117     0              0               0 of 352   756.0
tt, offset_m12_step_0      0             0 of 115     0              0               0 of 336   653.0
tt, offset_12_step_0       0             0 of 119     0              0               0 of 352   508.4
tt, offset_0_step_16       0             0 of 117     0              0               0 of 352   471.9
tt, offset_0_step_m16      0             0 of 116     0              0               0 of 352   427.5
ss_hot, offset_0_step_0    0             0 of 118     0              0               0 of 352   485.9
ss_hot, offset_m12_step_0  10            0 of 118     1 (even +h1)   0.038           0 of 336   687.4
ss_hot, offset_12_step_0   0             0 of 117     0              0.113           0 of 352   594.8
ss_hot, offset_0_step_16   0             0 of 118     0              0               0 of 352   390.4
ss_hot, offset_0_step_m16  Not run
=========================  ============  ===========  =============  ==============  =========  ==========

Every point but one agrees with the model. At ss_hot and -12 codes the lane made 10 errors in 127 bits, six of
them on even bits after a 1, which the even +h1 slicer decides, and the rest on bits that follow a wrong bit or lie
beside it. The model points at the same slicer, which alone fails in its scan there (1 error in 2736 bits), and its
statistical eye gives that slicer a rate of 1.2e-3, 0.04 errors over the lane's bits. The lane's six errors in
about 32 bits of that condition are a rate the model's scan reaches only at -15 to -16 codes (26 and 66 errors in
912 bits), so the lane's early phase edge lies about 3 codes (50 ps) inside the model's. A reading of that
point's lane record with a script that is not kept found vin, at the even slicers' sampling instants (clock pin
plus aperture), 11 to 47 mV above the even +h1 slicer's threshold for the six sent zeros it took as ones, so the
slicer decided as its input showed. The lane's clk0 pin crossed 6.6 ps before its clock-table value there, less than
half a code, so most of the gap lies in vin itself, between the lane deck and the front-end run from which the model
takes its responses. The cause within vin is not settled.

At tt the model fails every data slicer at plus and minus 16 codes (the scan's 206 and 204 errors, and 26.0 and 30.1
expected over 127 bits, from build/bin/scan_point of commit 3ae3501 on the block data and scan table of the tt run), so the lane at
those offsets was expected to fail on data errors whatever its retiming does.

The threshold points test the slicer pairs away from a centred threshold. The step of -16 leaves the DAC at ss_hot,
because the even -h1 slicer's trained code is 13, so that point was not run there. The data offsets of plus and minus
16 codes were not run on the lane for lack of time.

7. Model
--------

7.1 Equations
~~~~~~~~~~~~~

The model (model/sim/) runs the Verilated rx_logic against a bit-by-bit picture of the analog lane. For every
250 MHz word it places the sixteen sampling instants from the interpolator codes that the logic drives, builds the
slicer input at each, adds noise and jitter, decides every slicer against its DAC threshold and offset, applies the
speculative muxes and hands the bits to the logic. All random numbers come from one seeded generator.

The bit responses are fitted to the front-end run's PRBS record as in "Half-Rate Decision-Feedback Equalization
Di-Bit Response Analysis and Evaluation" (section 3), with one response for even and one for odd bits. Bit n of the
transmitter starts at

.. math::

   t_n = t_d + \lfloor n/2 \rfloor \, 2 T + (n \bmod 2)\,T(1 + d), \qquad T = T_0 (1 + 10^{-6}\,\mathrm{ppm})

where :math:`t_d` is the bench's delay from bit clock to transmitter (shared with the lane deck), :math:`T_0` is
500 ps and :math:`d` the duty-cycle distortion. With :math:`s_p` the step response built from the fitted bit
response :math:`h_p` of parity :math:`p`, the slicer input is

.. math::

   v(t) = v_{os}(t - t_d) + \sum_n a_n \left[ s_{p(n)}(t - t_n) - s_{p(n)}(t - t_{n+1}) \right] + n_{ctle}

with symbols :math:`a_n = \pm 1` and :math:`v_{os}` the fitted offset over one 2-UI period. Frequency offset and
duty-cycle distortion therefore reshape the responses rather than shift them. A slicer of phase :math:`\phi`
samples at :math:`t = 1000\,\mathrm{ps}\,(4j + i) + C_\phi(c) + t_{ap} + \epsilon`, where :math:`C_\phi` is that
phase's code-to-time table, :math:`t_{ap}` the aperture delay and :math:`\epsilon` Gaussian jitter. Slicer
:math:`k` decides 1 when :math:`v + n_k > V_k(\mathrm{code}_k) + v_{os,k}`, with :math:`V_k` its DAC table and
:math:`n_k` its own noise. The CTLE noise is common to the two slicers of an instant.

The statistical eye follows section 4 of the same paper. The cursors other than the main one and h1 (and h1 too
without the tap) are convolved as independent equiprobable symbols on a 0.2 mV grid, the noise is added as a
Gaussian, and the jitter as a Gaussian mixture on a 0.5 ps grid. The eye height is the smaller, over the two values
of the previous bit, of the lowest one level less the highest zero level at the target rate. The horizontal margin
is the span of instants around the best one in which the mean error rate stays at or below the target, at the
thresholds of the best instant.

7.2 Inputs
~~~~~~~~~~

Every input comes from block runs at the corner being modelled, which benches model and lane make (section 9).

==================  ===========================================================================================
File                Content and source
==================  ===========================================================================================
dibit.txt           Even and odd bit responses on a 5 ps grid and the offset over one 2-UI period, fitted to the
                    front-end run (build/bin/model_dibit)
dac_table.txt       Threshold of the +h1 and -h1 slicers against code, from the DAC table run
clock_table.txt     Time from the bench clock's rising crossing to each slicer clock pin against its mixer's code
blocks.txt          Aperture delay, CTLE and slicer noise, the noise method, the clock path's jitter, the CTLE's
                    rest offset and optional slicer offsets, as name = value lines
==================  ===========================================================================================

A missing file, key or column, an unknown key, a bad number, a wrong row count, a table that does not rise with the
code and a response table off its grid all stop the model.

The CTLE's noise is a .noise run of the front end loaded by the four slicer pairs in precharge, integrated from
1 MHz to 20 GHz. The StrongARM has no operating point with gain, so its input pair is held at the middle of
integration (tail on, gates at 0.8 vdd, drains 0.25 V below vdd, trim pair at its code-32 level), and its
input-referred density is integrated up to 1/(2 T_int), with T_int taken as twice the aperture delay. The jitter
is that of section 7.3.

7.3 Random jitter
~~~~~~~~~~~~~~~~~

Every sampling instant carries one Gaussian jitter, the root sum of squares of the data clock path's random jitter
outside the CDR's band and the transmitter's random jitter. ngspice's devices are silent in transient, so the
clock path's figure comes from a .noise run (the jitter run of section 9), and blocks.txt must carry it as
jitter_clock_ps. The transmitter's 1 ps rms is the design's assumption, since the specification gives no
transmitter jitter. It is a constant of the model (``sim::tx_jitter_rms_ps``).

The jitter run holds the data mixer, its buffer and the bias generator, with the lane's wire loads and 60 fF on
each buffer output, at two operating points where the buffer's gain stage sits at its crossing.

* Quadrant boundary: every cell on I, the I clock inputs at their common mode and Q at full swing.
* Middle of a quadrant: eight cells on each phasor, I at plus and Q at minus half the swing.

At each point the differential noise density at the gain stage's output, which carries the mixer's and the gain
stage's noise, is integrated from the CDR's band to 40 GHz and divided by the slope at that node's zero crossings,
the smaller of the rising and the falling mean over two periods of a 1 GHz transient at the same code. The larger
of the two points is the clock path's figure (build/bin/clock_jitter). A held operating point treats the noise as
stationary, while in operation the mixer's limiting input buffers and the gain stage switch every half period, so
the cyclostationary weighting of each device's noise by its state at the crossing is left out. The differential
stage, the restoring inverters and the drivers after the gain stage add noise that is not counted, as does the
reference clock, which lies outside the slice. The duty-cycle loop is held in reset during the run.

The CDR tracks the low-frequency part of the clock path's noise. Its band follows from the logic's loop filter and
update rate, as the following table gives, with the bang-bang detector linearised over one interpolator code,
because the loop dithers between neighbouring codes and that spread is larger than the random jitter.

=============================  ==============  ====================================================================
Quantity                       Value           Source
=============================  ==============  ====================================================================
Update rate f_u                125 MHz         One update a 16-bit word at 2 Gb/s
Proportional step              1/32 code       A net vote, Kp = 5 (reset value of GAINS)
Votes a word                   8               Transitions of PRBS data in 16 bits
Detector range                 1 code          15.6 ps, one interpolator code
Loop gain G                    0.25            Votes a word times the step over the detector range
Band f_3dB                     5.76 MHz        3 dB frequency of the sampled first-order loop
=============================  ==============  ====================================================================

The band is the 3 dB frequency of a loop that moves by G times its error each update,

.. math::

   \cos(2\pi f_{3dB}/f_u) = \frac{1 + (1-G)^2 - 2G^2}{2(1-G)}

The integrator's zero lies 2^6 times lower and the loop's latency of a few words is left out. Below the band the
noise is taken as tracked and above it as untracked. The density falls about as 1/sqrt(f) up to about 1 GHz, as
flicker noise does, so the figure depends on the band's lower edge through the logarithm of its ratio to the top.

The following table gives the jitter at each corner from bench model (signoff sim, schematic, commit 9ca2121 at tt
and ss_hot and commit b02c9e0 at ff_cold, whose jitter decks run the same analyses). Those runs, and the jitter in
tests/cases/model_tt, took the band of 14.4 MHz that Kp = 4 gave before the loop was pipelined (section 6.3), and
they were not run again at 5.76 MHz. The part of the variance below 1 GHz, where the density falls as 1/sqrt(f),
grows with the logarithm of the band's ratio to 1 GHz, from 4.2 to 5.2, so the clock path's figures rise by at
most 10 %. The margin with the former
assumed 1 ps rms comes from the CI run on a clean clone of commit d008e25, whose block data are the same apart from
the jitter. Each figure is from the model on schematic block runs.

==============================  ============  ============  ============
Figure                          tt            ss_hot        ff_cold
==============================  ============  ============  ============
Clock path, boundary (ps rms)   0.675         1.179         0.460
Clock path, middle (ps rms)     0.597         1.054         0.375
Transmitter (ps rms)            1.0           1.0           1.0
Combined (ps rms)               1.206         1.546         1.101
hmargin_dcd at 1 ps (UI)        0.786         0.775         0.807
hmargin_dcd (UI)                0.782         0.764         0.805
==============================  ============  ============  ============

The clock path's jitter is largest at ss_hot, where the gain stage's slope falls to 1.04 mV/ps against 1.78 at tt
while the noise stays near 1.2 mV rms. The jitter run took 5.1, 5.4 and 5.8 CPU-s at tt, ss_hot and ff_cold.

7.4 Outputs
~~~~~~~~~~~

build/bin/model prints name = number lines. At +200 and -200 ppm it trains from reset and prints the time in each
sequencer state and the time to the locked bit. At 0 ppm it trains again, runs 2000 more words and writes the mean
codes over the last 1000 for the lane (codes.txt, codes.sp). It prints each path's found thresholds beside the h1 of
its responses, the conditioned eye at the found codes, and the horizontal margin at 1e-12 with 5 % duty-cycle
distortion (even bits of 525 ps, odd bits of 475 ps), each with the noise and jitter it assumes, the jitter also
split into its clock path and transmitter parts. build/bin/stat_eye
prints the statistical eye and margin of a dibit.txt with the tap on and off.

Programs that run the model include model/sim/model.hpp and link the Verilated logic with the flags of mk/model.mk.
A ``sim::Model`` is built on block data and a set of knobs (ppm, duty-cycle distortion, seed, extra slicer offsets,
null codes, h1, pattern, amplitude, forced edge votes, noise scale and jitter), which may be changed between steps.

7.5 What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Slicer kickback on the CTLE output. The front-end run holds the slicers in precharge, and row model_agreement
  shows the cost.
- Settling beyond 3 UI before and 16 UI after the response peak, which ends up in the fitted offset.
- Mismatch in the block runs, so the slicer offsets are zero and one DAC table serves all eight slicers.
- Non-Gaussian noise, correlation between the CTLE's and the slicers' noise, and jitter other than that of
  section 7.3.
- The interpolator's settling after a step. The controls take effect one word after the logic drives them, and the
  bits reach the logic two words after they are taken.
- The statistical eye treats symbols as independent, which is more pessimistic than the PRBS7 period.

8. Equalisation
---------------

The CTLE is degenerated by R_S = 497 ohm in parallel with C_S = 3.22 pF, which puts its zero at 99 MHz at tt and
leaves h1 near 15 % of the main cursor, for the speculative tap to remove. The zero lies well below 1 GHz, so that
1 GHz sits on the boost plateau at every corner.

Each split of the study changes R_S and C_S alone. For each split and corner, the study's front-end testbench
(``make eq-study``) sends 207 PRBS7 bits through the channel into the termination, the CTLE and the bias, loaded by
the four slicer pairs with their clocks low. The model's extraction fits the bit responses, and its statistical eye
gives the eye height and horizontal opening at 1e-12 with 1.5 mV rms of noise and 1 ps rms of jitter, with no
duty-cycle distortion. With the tap on, each previous bit has its own threshold. With it off, one threshold serves
each path. The lowest boost is that of the ctle testbench at tt, ss_hot and ff_cold.

The following table gives each split's worst corner from the run of ``make eq-study`` (model eyes on schematic
runs). The worst eye and opening are at ff_cold, except where marked.

==========  =======  =======  ======  =======  ==========  ===========  ===========  ===========  ============
Split       R_S      C_S      Zero    h1/main  Lowest      Eye, tap on  Eye, tap     Opening,     Opening,
            (ohm)    (pF)     (MHz)   at tt    boost (dB)  (mV)         off (mV)     tap on (UI)  tap off (UI)
==========  =======  =======  ======  =======  ==========  ===========  ===========  ===========  ============
z190_h3     634      1.34     188     3.0 %    7.92        251.6        231.9        0.810        0.805
z190_h10    497      1.70     188     10.0 %   7.09        272.3        234.7        0.801        0.777
z190_h20    292      2.84     193     19.3 %   5.23        292.9        207.6        0.750        0.666
z190_h30    96       7.24     229     32.4 %   1.95        234.5        60.2         0.583        0.303
z99_h10     634      2.61     96      9.5 %    9.21        330.2        308.5        0.767 (1)    0.754 (1)
z99_h15     497      3.22     99      14.7 %   8.01        361.4        313.4        0.811 (1)    0.771 (1)
==========  =======  =======  ======  =======  ==========  ===========  ===========  ===========  ============

(1) at ss_hot. z190_h3 is the first lane's split.

Split z99_h15 is kept. Its worst-corner eye with the tap on is 361.4 mV against 251.6 mV for the first lane's split,
at the same worst opening. With the tap off it would lose 48 mV of eye and 0.04 UI of opening, so the speculative
tap now carries part of the equalisation. With the zero at 190 MHz, h1 at 20 % and 30 % puts the boost below 6 dB,
and at 30 % h1 reaches 127 mV at ss_hot, beyond the DACs' reach. The 10 % split at 99 MHz gives a smaller eye and
opening than z99_h15. The kept split's h1 is 43.6, 64.7 and 27.0 mV at tt, ss_hot and ff_cold in the same run.

9. Benches and the lane
-----------------------

The channel is the project's own model of an edge-coupled stripline pair, 28 inches long with 50 ohm odd-mode
impedance and 14.0 dB SDD21 at 1 GHz (doc/img/channel_loss.png, ``make plots``). gen/channel.cpp writes it as
48 sections of a lossless coupled line and a lumped cell with skin-effect and dielectric branches. No standard is
claimed. The transmitter gives 800 mVppd into a matched load, 30 ps edges, 50 ohm a side, at a common mode of
1.08 V, as an inline PWL written by build/bin/txgen. The bench clocks are 1 GHz quadrature sources with 40 ps
edges behind 50 ohm.

One script, benches/lane.sh, serves benches model and lane. Bench model makes the block runs below at the corner,
writes their results into a block folder and runs the model around the Verilated logic. Bench lane makes the same
block runs again in its own run folder, and neither bench reads what another run wrote. Bench lane then runs the
whole transistor lane on the model's mean codes, measures it, and compares the model's eye at the same codes with
the lane's. A run sends a 64-bit preamble and one 127-bit PRBS7 period.

=============  ==========================================================================  ======================
Run            Contents                                                                    Figures
=============  ==========================================================================  ======================
frontend       Termination, CTLE and bias, loaded by four slicer pairs with their clocks   Bit responses
               held low, PRBS7 through the channel
dac_table      One slicer pair behind an idle front end, ramps through 16 mV windows at    dac_table.txt
               codes 0, 16, 32, 48 and 63, the others on straight lines
clock_table    The lane's clock network alone, both mixers on every second code, controls  clock_table.txt
               and rst_div through inverters, logic loads on the q outputs and clk250
aperture       Data mixer at code 0, its buffer and the two data pairs, input ramps        aperture_ps
               stepped in 4 ps across the clock edges
noise          .noise of the front end, and of a static replica of the slicer input pair   Noise figures
jitter         .noise of the data mixer and its buffer held at the crossing at codes 0     jitter_clock_ps
               and 8, and a 1 GHz transient at both codes for the slope
=============  ==========================================================================  ======================

The clock-network and aperture netlists are cut from spice/rx_lane.sp by benches/lane/rx_clock.awk, so they follow
any change to the lane's clock network. The clock network settles slowly after a move, so the last code is read
again after a 5 ns hold and that difference is taken off the column. Odd codes are interpolated, and row
clock_alignment checks the interpolation wherever the lane's code is odd.

The lane deck loads the q outputs and clk250 with the input stages of sky130_fd_sc_hd__dfxtp_1 from the kit's
standard-cell netlist. build/bin/lane_check reads the words at clk250 falling and gives the following figures.

========================  =================================================================================
Figure                    Definition
========================  =================================================================================
errors, bits_checked      Received bits against the sent ones over the 127 bits after the preamble
eye_height_mv             Eye at the slicer input conditioned on the previous bit, each path at the clock-pin
                          crossing plus the aperture delay, the smaller path taken
energy_pj_per_bit         Supply energy over the compared bits divided by 127
clock_table_error_ps      Largest difference of the four clock-pin crossings from the table at the codes in use
edge_errors               Edge bits that disagree with the slicer input at the edge clock's crossing plus the
                          aperture delay, where that input lies more than 10 mV from the edge slicer's threshold
model_eye_error_pct       The model's eye at the lane's codes against the lane's, even and odd paths apart, the
                          worse taken (build/bin/agreement)
========================  =================================================================================

10. Performance
---------------

The table below gives every row of the specification at the three corners: tt (1.8 V, 27 C), ss_hot (ss, 1.71 V,
105 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). Every figure comes from the CI sign-off run on a
clean clone of commit 22cc67c (schematic, on the logic's codes found on the model), except the flow rows, which come
from ``make flow`` on commit 3855680, the same logic (routed logic, section 11.6). The schematic slicer pair
carries no estimated wire loads of its own since it was drawn, and has its latch, precharge and output buffers sized
for the drawn wiring (section 11). Rows of benches model and logic are model figures on block data from schematic runs. The
drawn pair's extracted figures are in section 11. An empty cell is a corner at which the row is not held.

======================  ===================================================  ========  ========  ========  ================  ======
Row                     Figure                                               tt        ss_hot    ff_cold   Limit             Run
======================  ===================================================  ========  ========  ========  ================  ======
prbs_typical            PRBS7 errors over the compared bits                  0                             0                 lane
prbs_typical_bits       PRBS7 bits compared                                  127                           at least 127      lane
prbs                    PRBS7 errors over the compared bits                  0         0         0         0                 lane
prbs_bits               PRBS7 bits compared                                  127       127       127       at least 127      lane
eye_height              Eye height, conditioned on the previous bit (mVppd)  458.1     509.0     394.4     at least 70       lane
energy                  Energy of the lane with clock buffers (pJ/bit)       11.82                         at most 30        lane
model_agreement         Model eye against the lane's (%)                     8.7       8.1       7.5       at most 20        lane
clock_alignment         Clock-pin crossings against the tables (ps)          14.8      13.1      8.4       at most 8         lane
edge_errors             Wrong edge bits                                      0         0         0         0                 lane
clock_half_period       Half-period error, 30 samples (ps)                   16.3                          at most 15        clocks
clock_duty              Duty error, 30 samples (ps)                          27.61                         at most 15        clocks
threshold_common_mode   Threshold shift for 50 mV of common mode (mV)        0.12      0.43      0.20      at most 3         dac
ctle_boost              CTLE boost at 1 GHz over DC (dB)                     8.27      7.91      8.04      at least 6        ctle
ctle_output_offset      CTLE output offset, sigma of 30 samples (mV)         4.41                          reported          ctle
slicer_offset           Trimmed offset, worse slicer, 30 samples (mV)        4.97      4.78      5.91      at most 10        slicer
slicer_raw_sigma        Raw offset sigma, 30 samples (mV)                    9.66                          reported          slicer
dac_span                DAC span, worse slicer, 30 samples (mV)              129.7     137.1     115.8     at least 100      slicer
pi_monotonic            Interpolator non-monotonic steps                     0         0         0         0                 pi
pi_inl                  Interpolator INL (degrees)                           3.96      8.94      3.53      at most 15        pi
pi_quarter_delay        Code 16 after code 0 (ps)                            247.2     249.3     249.9     234 to 266        pi
pi_step_glitch          Edge move across a quadrant step (codes)             0.32      0.995     0.26      at most 1.5       pi
pi_extra_edges          Extra or missing edges across quadrant steps         0         0         0         0                 pi
lock_plus_200ppm        Reset to locked at +200 ppm (us)                     16.1      19.5      15.7      at most 40        model
lock_minus_200ppm       Reset to locked at -200 ppm (us)                     15.6      16.2      15.6      at most 40        model
hmargin_dcd             Horizontal margin at 1e-12, 5 % DCD (UI)             0.782     0.764     0.805     at least 0.35     model
logic_bench             Failed checks of the logic bench                     0                             0                 logic
logic_cases             Cases run by the logic bench                         37                            at least 5        logic
reset_unknowns          Unknown outputs after reset, in Icarus               0                             0                 logic
flow_setup_slow         Setup slack, routed logic, slow corner (ns)          -6.401                        at least 0        flow
flow_hold_slow          Hold slack, routed logic, slow corner (ns)           -1.589                        at least 0        flow
flow_setup_fast         Setup slack, routed logic, fast corner (ns)          0.447                         at least 0        flow
flow_hold_fast          Hold slack, routed logic, fast corner (ns)           -0.685                        at least 0        flow
flow_derate             Derate applied to the routed logic (%)               5                             at least 5        flow
flow_route              Detailed-route violations of the logic               1                             0                 flow
======================  ===================================================  ========  ========  ========  ================  ======

Bench ctle loads the CTLE with schematic pairs with every clock low. Row clock_alignment at the three corners,
clock_half_period and clock_duty are not met. Of the flow rows, which the sign-off does not run, setup at the slow
corner, hold at both corners and the route are not met in the run of ``make flow``. The logic bench counts its two
failing cases of section 6.4 apart as listed misses. The lane's edge check covered 116, 121 and 113 edge bits at tt,
ss_hot and ff_cold. In the same run the project's rows pi_extra_edges_ss_cold and pi_inl_ss_cold gave 0 edges and
4.16 degrees (bench pi at ss_hot with the temperature at -40 C), and clock_edges_held gave 0 at the three corners.
Bench pi at ss_hot meets every row with the slicer pairs' output precharge at 3 um, but clkb's rising edge at code
32 lies only 2.3 ps inside the end of its one-period window, because the edges still settle from the quadrant step
when the window opens (design failures, section 20).

The lane compares 127 PRBS7 bits after a 64-bit preamble at each corner. Such a short run proves no low error
rate, and ngspice's devices are silent in transient, so the lane shows function and eye opening only. The model's
error rates are estimates at its printed noise and jitter. In the CI run of this table the clock path's jitter from
its noise run was 0.69, 1.20 and 0.48 ps rms at tt, ss_hot and ff_cold, combined with 1 ps rms of the transmitter
(section 7.3). The following table gives the lane
bench's codes and block figures from the same runs.

============================================  ============  ============  ============
Figure                                        tt            ss_hot        ff_cold
============================================  ============  ============  ============
Data and edge codes                           24, 40        9, 25         34, 50
Aperture delay (ps)                           43.3          61.5          31.7
Noise, CTLE and slicer (mV rms)               0.68, 0.47    0.78, 0.53    0.56, 0.43
============================================  ============  ============  ============

The eye of the first lane's tt run, on its own codes, is doc/img/lane_eye_tt.png (lane bench, schematic, release-1
design, ``make eye``). The training trace at 0 ppm and the bathtub at tt with 5 % duty-cycle distortion are
doc/img/training_trace_tt.png and doc/img/bathtub_tt.png (``make plots-model``, model on tests/cases/model_tt, the
typical block data of the present design).

Clock figures with mismatch come from bench clocks (both mixers, the bias and both buffers with the lane's loads,
data mixer at code 8 and edge mixer at code 24, 30 seeded samples at tt, schematic). The half-period error is the
largest departure from 500 ps of clk180 after clk0 and of clk270 after clk90, and the duty error the largest
departure from 500 ps of the high time of any slicer clock. In the worst samples both outputs of one buffer are short
(or both long) by similar amounts, which the duty-cycle loop does not see. The half-period error of 16.3 ps is
sample 19, whose loop is still settling when the bench starts to read at 6 ns.

11. Layout
----------

11.1 Floorplan
~~~~~~~~~~~~~~

The slicer pair (spice/slicer_pair.sp) is the one drawn block. Its layout is written by one Magic batch script,
layout/slicer_pair.tcl, which ``make layout`` runs into build/layout/slicer_pair.gds. Single devices come from the
PDK's own Magic generators (nfet_01v8, pfet_01v8, res_xhigh_po_0p35 and cap_mim_m3_1). Matched devices are drawn
by the script as finger groups, each in one diffusion strip with dummy fingers at its ends and one guard ring
around the group. Every device and group is placed at coordinates that the script's row lists fix. Between two
rows lies a channel of metal 3 tracks, each terminal drops to its net's track on metal 2, and nets that use more
than one channel are joined by metal 4 spines. All ports are labelled on their metal 3 tracks in the top cell.

The two StrongARM cores stand back to back about the vertical centre line, the +h1 slicer on the left and the
-h1 slicer as its mirror image on the right. The clock and input spines run up the centre between them. The rows
are listed below from the bottom.

===========  ==============================================================  ========================================
Rows         Each slicer                                                     Centre
===========  ==============================================================  ========================================
bias_a-c     DAC reference mirror (44 units), replica source (52 units)      None
             and servo amplifier tail (10 units) as one centroid-ordered
             finger pattern across both halves
units_a-d    The six binary DAC sources as 63 unit fingers (w 0.42 um,       None
             l 2 um) in four strips, bit 5 and bit 4 spread over all four
steering     Twelve steering switches                                        Select pass gates and pick inverters
code_n/p     Code inverters, the tail group                                  Latch clock delay chain and its gate
                                                                             capacitor, select and pick PMOS
input        Input pair interdigitated (inp, inn, four 1.5 um fingers        None
             each), trim pair, neutralisation devices
latch_n/p    Latch NMOS and PMOS pairs as mirrored halves, precharge         None
             pairs, output buffers
output       Output latch and keepers beside the core                        Mux PMOS, decision latch and driver
servo        None                                                            Servo amplifier and pass device, mux
                                                                             NMOS, decision latch NMOS
resistors    Trim loads                                                      Sense and replica dividers (xhigh_po),
                                                                             replica loads
capacitors   Hold capacitors over the trim loads                             DAC decoupling, Miller and top-to-vdd
                                                                             capacitors over the dividers
===========  ==============================================================  ========================================

The figure below is rendered by ``make plots-layout`` (scripts/plot_layout.py) from the GDS of ``make layout``.

.. image:: img/slicer_pair_layout.png
   :width: 100%

11.2 Matching and symmetry
~~~~~~~~~~~~~~~~~~~~~~~~~~

The two slicers are mirror images, so their clock and input routes are equal in length, and twin nets of the two
slicers take the same tracks. The input pair is one interdigitated group (inp, inn, inp, inn) with a dummy finger at
each end, and the trim pair is drawn the same way. The latch and precharge pairs are drawn as mirrored halves that
face each other, with both gate drops between them, so the clock reaches out_n and out_p alike. Matched nets run on
neighbouring tracks of equal span with a ground track between them. No dummy stands on the output nodes, and out_n
and out_p each stay in one channel, as do di_n and di_p.

The DAC unit arrays follow a centroid order within each strip, and bits 5 and 4 are spread over all four strips.
The reference, replica and amplifier-tail units share one pattern, so the mirror ratios follow one gradient. The
six 200 kohm servo resistors are xhigh_po (w 0.35 um, l 26 um, two 13 um segments), all alike, so the ratio of the
sense and replica dividers does not depend on the sheet resistance. They give 191.6, 198.7 and 180.8 kohm at tt,
ss_hot and ff_cold against 191.4, 225.4 and 162.8 kohm for the earlier res_high_po of 196 um (ngspice operating
point with the kit's models).

The extracted wiring capacitance of the matched nets is given below (``signoff extract signoff/slicer_pair.toml``
on commit ee82315). inp and inn carry 9.4 fF between them.

==========================  ===================  ===================
Net (wiring, fF)            +h1 slicer           -h1 slicer
==========================  ===================  ===================
out_n, out_p                13.70, 13.60         13.69, 13.60
di_n, di_p                  13.85, 14.05         13.85, 14.05
set, reset                  10.11, 9.95          as +h1
inp, inn, clk (shared)      36.78, 38.36, 39.26
Clock into out_n, out_p     0.62, 0.51
Clock into inp, inn         0.22, 0.21
==========================  ===================  ===================

Not drawn or not checked are density fill, antenna rules and wiring resistance (the extraction is capacitance
only). No other block is drawn.

11.3 Sign-off figures
~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``make layout`` and ``signoff run signoff/slicer_pair.toml --only drc,lvs,pex`` on
commit ee82315, and from bench pair (``signoff sim signoff/slicer_pair.toml pair --corner X``, extracted) with the
output precharge devices at 3 um in place of 4 um (design failures, section 20), which DRC and LVS also pass. The
earlier large floorplan's figures (CI sign-off run on a clean clone of commit 5fd9e84) stand beside them.

============================================  ==============================  ==============================
Check or figure                               Compact pair                    Earlier pair
============================================  ==============================  ==============================
DRC, KLayout deck and Magic full rules        0 errors                        0 errors
LVS, Magic and Netgen                         match                           match
slicer_pair.area_um2                          20944                           49365
slicer_pair.wiring_fF                         1665.7                          2034.9
decision_setup, tt, ss_hot, ff_cold (ps)      271.5, 153.9, 360.4             376.2, 307.2, 431.5
decision_hysteresis, three corners (mV)       0.9, none found, 0.8            not built
systematic_offset, tt, ss_hot, ff_cold (mV)   1.10, 0.18, 0.55                not built
Layout fault steer_to_wrong_trim              caught by lvs                   caught by lvs
============================================  ==============================  ==============================

Bench pair (benches/pair.sp) runs the extracted pair alone with a poly-resistor DAC bias of 20 uA, the CTLE's 400
ohm source and input spine, a clock from two inverters (the last sized as the clock buffer's output stage), and dec
loaded with its route, the other pair's select and a deserialiser's capture latch. It bisects each slicer's
threshold to 0.2 mV (an operating point and two evaluations) at codes 32 and 31 and at 31 and 32, and the offset is
the mean of each slicer's thresholds at codes 31 and 32, the worse slicer taken. It then times the mux output
against clk_latch falling, which closes the decision latch, with the input 10 mV either side of the threshold.
decision_setup compares crossings. On the drawn pair at ss_hot clk_latch does not reach the rails, so the row does
not show that the latch takes the decision.
Last, at codes 0, 31 and 63, it moves the input between clock edges: a coarse climb of 1 mV a period finds where
the decisions change, a rising ramp of 0.1 mV a period starts 1.5 mV below it after three decisions of zero, and a
falling ramp starts 1.5 mV above it after three decisions of one. The hysteresis is the larger difference of the
two crossings over both slicers and the three codes. A ramp at half the rate and a step of half the length gave
the same figure on the schematic at ss_hot (0.1 mV).

11.4 Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below sets bench pair on the schematic (``signoff sim signoff/slicer_pair.toml pair --schematic``)
against the extracted compact pair (the same without ``--schematic``), on commit ee82315 at tt and ff_cold and on
commit 717b77a at ss_hot, which differ only in how bench pair ends a ramp that finds no threshold. Both have the
output precharge devices at 4 um. At ss_hot the
ramps at code 0 found no threshold, so no hysteresis figure was printed.

==========================================  ==================  ==================  ==================
Figure, schematic / extracted               tt                  ss_hot              ff_cold
==========================================  ==================  ==================  ==================
Setup slack (ps)                            365.3 / 273.1       301.8 / 163.0       409.9 / 359.7
clk falling to clk_latch falling (ps)       144.4 / 306.9       183.4 / 371.6       114.1 / 259.3
Hysteresis (mV)                             0.1 / 0.9           0.1 / none found    0.1 / 1.0
Systematic offset (mV)                      0.06 / 1.16         0.06 / 0.37         0.00 / 0.55
Threshold at code 32, +h1 slicer (mV)       +1.04 / -0.31       +0.55 / +0.79       +1.28 / +0.79
Threshold at code 31, -h1 slicer (mV)       -0.92 / -2.01       -0.67 / -0.18       -1.28 / -1.77
==========================================  ==================  ==================  ==================

The drawn latch clock is slower because the delay chain's node carries wiring besides its gate capacitor, and the
drawn slicers decide later. At ss_hot the drawn StrongARM does not resolve an input near its threshold within the
clock's high phase: the integrating nodes fall within about 160 ps of the clock edge, but the output nodes, loaded
by 13.6 fF of wiring besides the latch, precharge and buffer devices, separate only about 400 ps after it for an
input 12 mV from the threshold. Within the band where neither side crosses the buffers' switching point, the output
latch keeps the last decision, which the rising and falling ramps see as hysteresis (design failures, section 20).

11.5 The lane on the drawn pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off of the lane (signoff/meander_eye.toml) still simulates the schematic pair, because at ss_hot the drawn
pair does not give bench lane a DAC table. With the layout key on the pair, bench lane at ss_hot stopped in its
DAC-table step on the compact pair ("+h1 slicer at code 63: threshold outside the ramp window", commit ee82315), for
the cause given in section 11.4. On the large pair with the latch at 4/3 um (commit b861185) the DAC table held
(-142.0 to +158.3 mV), the aperture step gave 111.7 ps and the model locked at 17.42 and 18.17 us, but the lane deck
had not finished within the bench's 45 minutes. At tt, bench lane on the extracted compact pair (commit ee82315) met
every row but clock_alignment: 0 errors of 127 bits, an eye of 426.8 mV, 14.10 pJ/bit, model agreement 7.34 %, 0
wrong edge bits and clock_alignment 16.7 ps, with an aperture delay of 79.0 ps. It took 4183 CPU-s, against 2285
CPU-s for the same bench on the schematic pair in the sign-off run of commit a9d1f2a. On the drawn pair the lane
fails PRBS7 at ss_hot, because the pair's decision latch loses decisions there, the CTLE's boost with one data and
one edge pair evaluating falls below 6 dB at ss_hot, and no trimmed slicer threshold is found at ss_hot. The
attempts are recorded in the design failures (sections 19 and 20) and the item stands in the pending list
(slicer_pair_in_lane).

11.6 Logic implementation
~~~~~~~~~~~~~~~~~~~~~~~~~

rx_logic is synthesised by Yosys onto sky130_fd_sc_hd and taken through the stock OpenROAD flow on sky130hd by
flow/run.sh, which ``make flow`` runs. One constraint file, flow/rx_logic.sdc, serves the pre-layout
timing and the flow. Its values are given in the table below.

==============================  ==========================================  ==========================================
Constraint                      Value                                       Source
==============================  ==========================================  ==========================================
clk250                          4 ns on port clk250                         250 MHz word clock of the macro
clk_word                        clk250 divided by 2 on word_clock_buffer/X  Kept clock buffer after the divider flop
q inputs, latest arrival        0.7 ns after clk250 rising                  q_settle_ps = 700 of the deserialiser
                                                                            deck at ss_hot, schematic
q inputs, earliest arrival      0 ns after clk250 rising                    No q bit moves before its launching edge
q inputs, driver                sky130_fd_sc_hd__inv_1                      The deserialiser's minimum output inverter
Controls to the macro           Settled 2 ns before the next clk_word edge  Half a clk250 period for the macro
Controls to the macro, load     25 fF                                       A 5 fF gate behind about 20 fF of route
Register port inputs            2 ns after clk_word, buf_2 driver           Quarter of a word period
Outputs to the chip's logic     Valid 2 ns before clk_word, 10 fF           Quarter of a word period
rst_n                           Not timed                                   Released through two flops a domain
Derate                          0.95 early, 1.05 late, cells and nets       Limit flow_derate
==============================  ==========================================  ==========================================

The deserialiser figure comes from ``signoff sim build/design/design.toml deser --corner ss_hot`` (the design
configuration of ``make rt1``) on commit 7f27eb0, which steps q_settle_ps by 200 ps, so 0.7 ns bounds the delay from
above. The controls to the macro (cell_data, cell_edge, the signs, the trim codes, cal_short, force_en and
force_val) are taken by the slicer DACs and the mixers in the word after they change. Their required time leaves
half a clk250 period ahead of the next word clock edge for the route across the macro, the DAC's current step and
the mixer cell's switch. The outputs to the chip's logic are rx_data, rx_valid, locked, fault and reg_rdata.

``make sta`` maps rx_logic onto the slow Liberty (flow/synth.tcl) and times the netlist in OpenSTA with ideal
clocks, once with sky130_fd_sc_hd__ss_100C_1v60 and once with sky130_fd_sc_hd__ff_n40C_1v95 loaded. It gates
nothing, and a missing or unread report stops it. The netlist has no buffer trees, so the word domain's reset
release net, which loads about 1,660 flops from one flop, sets the worst pre-layout slack in the asynchronous path
group.

The flow runs with CORNERS = slow fast on the same two Liberty files, a hold slack margin of 50 ps, a core
utilisation of 35 % and a placement density of 0.50. Global placement is not timing-driven, because it aborts in
OpenSTA with both corners loaded (design failures, section 24). Setup repair works on the worst 5 % of the failing
endpoints, and each repair after the clock tree and after global routing stops after 200 moves
(flow/repair_limit.tcl), which bounds the flow's CPU time while the word domain is many ns short. Detailed routing
stops after 10 passes, and what it has not cleared by then counts as violations. The flow ends at the routed
design. flow/routed.tcl then loads one Liberty corner at a time, extracts the routed wires with OpenRCX
and times the design with propagated clocks under the SDC that the flow wrote, and flow/figures.py reads the
reports. A missing or unread report fails the bench, as does a flow that stops.

The pre-layout figures are given below. The first column is the RTL of commit 7f27eb0 with the kept word clock
buffer put in place of its assign in a copy of rx_logic.sv, the second is the restructured logic as merged in
commit 8f5ee45 (commit 1721bdb, whose RTL differs from it only in a comment, gave the same figures), and the third
is the logic of commit 84970f3, with the threshold engine's shared planner and registered window sums. The worst
slack of each path group follows the worst of all.

==========================================  ===================  ===================  ===================
Figure, ``make sta``                        7f27eb0, buffer      8f5ee45              84970f3
==========================================  ===================  ===================  ===================
Cells                                       14998                15155                14270
Area (um2)                                  125579               130349               138195
Setup slack, slow (ns)                      -74.716              -71.735              -100.630
Setup slack, slow, clk250 / clk_word (ns)   -4.206 / -42.145     -5.345 / -31.171     -5.009 / -18.210
Hold slack, slow (ns)                       0.323                0.323                0.323
Setup slack, fast (ns)                      -30.930              -27.381              -40.174
Setup slack, fast, clk250 / clk_word (ns)   0.899 / -8.849       0.635 / -3.146       0.737 / 0.185
Hold slack, fast (ns)                       0.119                0.121                0.119
==========================================  ===================  ===================  ===================

The worst of all lies in the asynchronous group on every commit, the release of the word domain's reset into its
flops with no buffer tree, which the flow buffers. On commit 84970f3 the clock groups meet setup at the fast corner
and miss it at the slow corner by 5.0 ns (clk250) and 18.2 ns (clk_word).

In commit 8f5ee45 the clk250 path group's worst path starts at the word enable flop, which drives the enables of
the clk250 flops without a buffer tree, and the word domain's worst path runs through 57 gates of the threshold
engine into its code registers.

The routed figures are given below. They come from the flow run as a bench of the sign-off by
``signoff sim signoff/meander_eye.toml flow --out build/signoff/flow1`` on commit 8f5ee45 (the bench has since been
taken out of the configuration for its cost, and ``make flow`` runs the same script), whose RTL differs from that of commit 1721bdb only in a comment (extracted layout, each
Liberty corner loaded alone, OpenRCX parasitics), and the flow's CPU time from the bench's own record.

==========================================  ===================  ===================
Figure, flow/run.sh                         8f5ee45              3855680
==========================================  ===================  ===================
Logic cells, without taps, fill and decap   17042                15434
Cell area (um2)                             164674               167039
Core utilisation (%)                        39.9                 39.7
Setup slack, slow (ns)                      -25.925              -6.401
Hold slack, slow (ns)                       -1.881               -1.589
Setup slack, fast (ns)                      -2.603               0.447
Hold slack, fast (ns)                       -0.793               -0.685
Setup TNS, slow / fast (ns)                 -16525.1 / -85.9     -3429.8 / 0
Derate (%)                                  5                    5
Detailed-route violations                   0                    1
CPU, flow / routed timing (CPU-min)         109.9 / 0.2          69.0 / 0.2
Wall time (min)                             57                   54
==========================================  ===================  ===================

The second column is ``make flow`` on commit 3855680, the logic with the threshold engine's shared planner and
registered window sums, which closes setup at the fast corner and brings the slow corner's setup from -25.9 to
-6.4 ns. Its one route violation is a met1 spacing on one signal net that ten passes of the detailed router left.
The figures below the table describe the run on commit 8f5ee45.

The routed word domain misses setup by 25.9 ns at the slow corner, in the threshold engine's paths from its band
registers to its code registers. The clock tree is not balanced across the divider: at the slow corner clk250
reaches its flops about 0.75 ns after the port and clk_word about 5.3 ns after it (1.28 ns in the divider flop,
0.95 ns in word_clock_buffer and 2.2 ns in its tree). That skew sets the worst hold paths, from the clk250 word
registers of word_2to1 into the data_word and edge_word registers on clk_word, which the flow's hold repair did
not close, and the worst clk250 setup path (-6.657 ns at the slow corner), from restore_null on clk_word into the
trim code registers. The flow's CPU time, 110 CPU-min, lies far over the 15 CPU-min that the sign-off budget
can give the flow. Detailed routing took 82.8 CPU-min of it, three runs of pin access (6.3 to 8.5 CPU-min each)
among them, because the stock antenna repair inserted diodes twice and routed again each time. Global routing took
16.6, the clock tree step 6.0, and synthesis, floorplan and placement 4.1 CPU-min. The attempts are recorded in
the design failures (section 24).

12. Crossed corners
-------------------

The locked corners put slow process with the low supply, heat and high R and C together, and fast process with the
high supply, cold and low R and C. ``make crossed`` runs each block's testbench once at the crossings below, with
three samples where a row takes mismatch samples. Temperature and supply are moved with signoff's ``at`` key at a
locked corner. That key does not move the kit's R and C settings, so the two passive crossings are corners of their
own in a copy of the configuration (benches/crossed/corners.toml) that CI never runs.

==============  =======  ========  ========  ====================  ===========================================
Crossing        Process  Supply    Temp.     R and C               Run as
==============  =======  ========  ========  ====================  ===========================================
ss_cold         ss       1.71 V    -40 C     high                  corner ss_hot, temperature moved to -40 C
ff_hot_low      ff       1.71 V    105 C     low                   corner ff_cold, supply and temperature moved
ss_rc_low       ss       1.71 V    105 C     low                   corner of its own
ff_rc_high      ff       1.89 V    -40 C     high                  corner of its own
==============  =======  ========  ========  ====================  ===========================================

The following table gives the figures of ``make crossed`` (ctle and dac, on the present CTLE and trim DAC) and of
single ``signoff sim`` runs with the same settings for benches pi and clocks on the clock buffers as the lane
carries them (schematic). Bench pi runs without mismatch, bench clocks with three seeded samples.

==================================  ==========  ==========  ==========  ==========  ===========
Figure                              ss_cold     ff_hot_low  ss_rc_low   ff_rc_high  Limit
==================================  ==========  ==========  ==========  ==========  ===========
ctle_boost (dB)                     8.49        7.48        6.14        8.62        at least 6
CTLE bias current (uA)              12.9        31.6        33.1        12.8
CTLE idle output (V)                1.47        1.23        1.25        1.64
pi_monotonic (steps)                0           0           0           0           0
pi_extra_edges (edges)              0           0           0           0           0
pi_inl (deg)                        4.13        4.42        9.28        3.03        at most 15
pi_quarter_delay (ps)               247.3       247.2       247.8       249.8       234 to 266
pi_step_glitch (codes)              0.45        0.31        0.67        0.21        at most 1.5
clock_half_period (ps)              10.03       14.08       72.19       10.66       at most 15
clock_duty (ps)                     47.15       23.51       154.0       16.63       at most 15
Samples that lost a clock           0 of 3      0 of 3      1 of 3      0 of 3      none
threshold_common_mode (mV)          0.51        0.51        0.74        0.43        at most 3
DAC span, codes 0 and 63 (mV)       92.5        189.3       174.3       105.4
==================================  ==========  ==========  ==========  ==========  ===========

At ss_rc_low the clock figures are over the two samples that kept their clocks. The DAC span is from bench dac
without mismatch and is printed beside its row, while row dac_span is judged by bench slicer. The interpolator at
ss_cold is held in sign-off by the project's rows pi_extra_edges_ss_cold and pi_inl_ss_cold, whose figures in the
table come from the CI sign-off run (pi_quarter_delay and pi_step_glitch from a single run at that crossing). The
clock buffer at ss_rc_low, the duty error at every crossing, the DAC span at ss_cold and the CTLE's boost with the
slicers loading it are open, and stand in the pending list. The passive crossings cannot be held by a row, and stay
with ``make crossed``. Apart from the two rows of the CI sign-off run of commit a19723d, these runs were made before
the slicer pairs' decision latch moved to a delayed clock, which changes the load on each slicer clock slightly.

13. Verification
----------------

13.1 Benches
~~~~~~~~~~~~

The sign-off configuration (signoff/meander_eye.toml) runs the following benches.

===========  ===================================================================================  ======================
Bench        Contents                                                                             Rows
===========  ===================================================================================  ======================
ctle         AC deck of termination, CTLE and bias loaded by four slicer pairs, output offset     ctle_boost,
             with cal_short high over 30 mismatch samples at tt                                   ctle_output_offset
pi           One mixer and its buffer with two slicer pairs on the slicer clocks and the four     pi_monotonic, pi_inl,
             deserialisers and divider on the deserialiser clocks, controls through inverters,    pi_quarter_delay,
             stepped over 64 codes and across each quadrant boundary at eight output phases;      pi_step_glitch,
             also at ss_hot with -40 C                                                            pi_extra_edges, and
                                                                                                  the two ss_cold rows
clocks       Both mixers, the bias and both buffers with the lane's loads, 30 mismatch samples    clock_half_period,
             at tt, measured by clocks_meas                                                       clock_duty
clock_edges  Both mixers held between quadrants (codes 8 and 24) for 100 ns, rising edges of      clock_edges_held
             the four slicer clocks counted from 20.5 to 100.5 ns
dac          One slicer pair loaded as in the lane, thresholds at codes 0, 16, 48 and 63 by       threshold_common_mode
             bisection to 0.1 mV, codes 16 and 48 at plus and minus 50 mV of common mode
slicer       30 mismatch samples a corner, offset null of both slicers, then the residual         slicer_offset,
             threshold and the thresholds at codes 0, 32 and 63                                   slicer_raw_sigma,
                                                                                                  dac_span
model        Block runs at the corner, then the model around the Verilated logic                  lock_plus_200ppm,
                                                                                                  lock_minus_200ppm,
                                                                                                  hmargin_dcd
lane         The block runs again, then the whole transistor lane on the model's codes            prbs_typical, prbs,
                                                                                                  prbs_typical_bits,
                                                                                                  prbs_bits,
                                                                                                  eye_height, energy,
                                                                                                  model_agreement,
                                                                                                  clock_alignment,
                                                                                                  edge_errors
logic        Icarus reset test, then 34 cases on the model with the typical block data            logic_bench,
             (tests/cases/model_tt), at tt only                                                   logic_cases,
                                                                                                  reset_unknowns
===========  ===================================================================================  ======================

The logic bench's cases are listed below.

=========================  ==================================================================================
Case                       Check
=========================  ==================================================================================
lock_plus_200ppm           Locked within 40 us at +200 ppm, then no checker error over 2000 words
lock_minus_200ppm          The same at -200 ppm
scan_time_plus_200ppm      Scan within 20 us, no stay away from offset 0 longer than 64 words plus the transit,
                           at least 32 words of tracking between stays, integrator still while away
scan_time_minus_200ppm     The same at -200 ppm
dcd_5pct_thresholds        With 5 % duty-cycle distortion, each data threshold within one step of the scan's
                           rule applied to the model's noiseless conditioned eye
offset_out_of_reach        Slicer edge_even_m offset 20 mV beyond the far end of its DAC table: fault, cause 1,
                           slicer 5, within 6 us
idle_transmitter           No swing: fault in acquisition, cause 3 or 4, within 14 us
constant_data              All ones: fault, cause 3, within 14 us
closed_eye                 130 ps rms of jitter: fault, cause 5
closed_eye_confirm         130 ps rms of jitter on a seed whose probes pass at offset 0: fault, cause 5
loss_of_lock_relock        1.5 us of idle line in run: lock lost, and found again within the 8 us acquisition
                           time-out after the data returns
vote_direction             Forced early votes raise p, forced late votes lower it
r2_1_null_band             Every switching point halfway between two codes: no fault, each null code one of
                           its pair
r2_3_wide_eye              Eye open beyond the outer offset: every data slicer at the top score, no fault
r2_4_threshold_score       h1 of 40 mV: thresholds within one step of the rule on the model's eye
r2_5_scan_order            Typical eye: all four thresholds within one step of the rule on the model's eye
p1_tall_eye                Swing of 1.6 times typical: every band at offset 0 from code 0 to 63, no fault,
                           thresholds within one step
p1_null_41_h1_60           h1 of 60 mV and data_even_p nulled at code 41: thresholds within one step
dr1_start_code_0           CDR walked to code 0 in override, training set on a fixed word: locked within 40 us at
                           +200 and -200 ppm, then no checker error over 2000 words
dr1_start_code_16          The same from code 16
dr1_start_code_32          The same from code 32
dr1_start_code_48          The same from code 48
restart_in_reset           Restart written with train low, then train set: the null codes at the pins, then
                           locked within 40 us and no checker error over 2000 words
restart_in_null            Restart written 100 words into the null: the state leaves at once, every slicer at
                           its null code for at least one word before the next null, then locked within 40 us
                           and no checker error over 2000 words
restart_in_acquire         The same, 20 words into the acquisition
restart_in_scan            The same, 400 words into the scan
restart_in_run             The same, 200 words into run
restart_in_fault           The same, 20 words into the fault of an idle transmitter, with the data back
train_cleared_in_null      Train cleared 150 words into the null: the reset state and every slicer at its
                           null code over 100 words, then train set, locked within 40 us and no checker error
                           over 2000 words
train_cleared_in_scan      The same, 600 words into the scan
loop_latency               Votes reversed from early to late and back, sixteen times each, with Kp = 0 and
                           Ki = 6 in override: the stored frequency turns 9 and p 11 clk250 cycles after the
                           reversal, at the least, in both directions
read_latency               reg_rdata held on TIMER_LO shows the count that the read mux showed before each
                           clk_word edge, over 20 words
=========================  ==================================================================================

The rule is applied (benches/logic/scan_rule.hpp) to the ends of the band spans that the codes held by the loop
during the scan allow, so the check bounds the thresholds by the loop's phase precision. In the logic bench run of
section 6.6 (bash benches/logic/logic.sh) every case passed, and so did the same cases on 30 other sets of seeds
(build/logic/logic_bench --seed-offset 1 to 30). Before the confirmation probe of section 6.4 the set at seed offset
3 failed closed_eye, which locked with errors, and that seed is kept as case closed_eye_confirm. offset_out_of_reach
gave a fault at 2.39 us, cause 1, slicer 5. In the run of section 6.6 on commit dcd95de every one of the 34 cases
passed, and offset_out_of_reach gave its fault at 2.40 us. Over the 30 other sets of seeds (seed offsets 1 to 30)
two cases failed once each, listed below, and loop_latency alone passed on seed offsets 0 to 200. With the RTL of
commit 7f27eb0 on the same block data the 30 sets failed once, p1_tall_eye at seed offset 24 (2 steps outside the
rule), and the longest stay away from offset 0 was 89 words.

=====================  ===========  ===================================================================================
Case                   Seed offset  Failure
=====================  ===========  ===================================================================================
p4_budget_null_54_44   1            A stay of 91 words away from offset 0 against the bench's 90, at the visit of -12
                                    codes, whose return crossed two quadrant boundaries while p drifted up at +200 ppm
p1_tall_eye            7            data_odd_p at code 25 against 30 to 40 from the rule, 5 steps outside
=====================  ===========  ===================================================================================


The reset test (benches/logic/reset_test.sv) runs two copies of rx_logic in Icarus. The clock of the first runs
throughout. The clock of the second is stopped at power-up, when reset is asserted and released, and again for a
reset in mid-run, and starts after each release. It counts unknown outputs and reg_rdata at every address after
each release (reset_unknown_outputs), and outputs away from their reset values (clk_word, locked, fault, rx_valid,
cal_short, reg_rdata and the trim codes at 31) while reset is held and, with the clock stopped, after its release
(reset_wrong_values). Both gave 0 in that run.

The make targets lint (Verilator --lint-only -Wall with the clock buffer's simulation model, clean), yosys-read
(the slow Liberty read as blackboxes so that word_clock_buffer stays the kit's cell, then read_slang, hierarchy, proc
and synth of rx_logic, failing if the buffer is lost), test-pi-rtl (the RTL's interpolator controls against model/pi_code.hpp over all 64 codes and every
one-code step) and reset-test (Icarus, reset with the clock running and stopped) run in CI through ``make check``.

Every bench run records its own CPU time. At the end of its control block a deck bench prints the line
``cpu_deck_s: N``, the user and system time of its ngspice process (benches/lib/deck_cpu.sh), and a sampled bench
prints it once a sample. The line has a colon in place of an equals sign, so signoff does not read it as a figure.
A figure that differs in every run would otherwise keep signoff from noticing a sampled bench whose samples all
measured the same. Benches model, lane and logic print the CPU of each step as cpu_STEP_s figures and their sum as
cpu_bench_total. scripts/cpu_report.py reads finished sign-off run folders and prints the CPU of every bench and
fault run, the samples of one condition added up, against the 200 CPU-min of the sign-off. It fails when any run
lacks its CPU line or prints a garbled one. A fault that reruns no bench (steer_to_wrong_trim) is listed with the
wall time of its checks. The post-processing programs of benches pi and clocks (pi_meas and clocks_meas) are not
counted.

13.2 Planted faults
~~~~~~~~~~~~~~~~~~~

Each planted fault is a patch applied by signoff to a copy of the project. The following table gives the four
faults of the specification.

===================  ================================================================  ===================  =========
Fault                Patch                                                             Row that must fail   State
===================  ================================================================  ===================  =========
ctle_cs_to_ground    The degeneration capacitor from one source to ground               ctle_boost           Built
term_p_to_ground     The positive input's termination to vss instead of vcm            lock_plus_200ppm     Built
cdr_vote_sign        The vote sum taken as late minus early                            logic_bench          Built
steer_to_wrong_trim  Bit 3's trim_n steering switch drawn to the trim_p track          lvs (slicer_pair)    Built
===================  ================================================================  ===================  =========

With cdr_vote_sign the loop locks its edge clock in the eye centre, the acquisition still passes because the votes
balance there, and the checker then finds no clean PRBS7. On a patched copy the logic bench missed 20 of 24 cases.
With term_p_to_ground the idle front end's output lay 0.50 V off balance at the slicers' input, and the model did
not lock at either sign of ppm at any of the three corners (fault cause 3, lock_plus_200ppm 100 us against 40 us, CI
sign-off runs on clean clones of commits a19723d and 5fd9e84). The DAC-table run places its windows on the slicers' input, taking
off the idle front end's output found by an operating point, and reads the input just ahead of the deciding clock
edges in both passes, so that it gives a table even with the front end this far off balance and kicking the slicers'
input by about 20 mV at each clock (ss_hot). The layout fault steer_to_wrong_trim is a slip in the layout script, whose
GDS the fault's build draws again. LVS of the patched pair fails, because bit 3 then pulls trim_p in both positions
of its code and trim_n loses a steering switch (signoff run signoff/slicer_pair.toml on commit ac08980, and the CI run
of commit 5fd9e84).

13.3 Unit tests
~~~~~~~~~~~~~~~

``make test`` runs the unit tests (tests/test_*.cpp) of the waveform reader, the interpolator code map, its stimulus
and measurement, the di-bit extraction and code calculation, the DAC and clock tables and clock schedule, the
aperture and noise figures, the clock path's jitter, the clocks measurement, the lane check, the agreement figure,
the eye and margin, the scan rule, the margin scan's table and edges against a known eye, the codes and model
figures of a scan point, the retiming slips against each pair's own decisions, the logic bench's list of known
misses, the model's file reading, the transmitter and the channel generator and check, and the Python tests (tests/test_*.py) of the CPU report on a
made-up run folder and of the deck's CPU line on made-up process records.
It also runs test-pi-rtl and reset-test. ``make test-channel`` holds SDD21 at 1 GHz within 0.3 dB of 14 dB and
compares the channel's pulse response with an inverse FFT of its S21.

13.4 Not covered
~~~~~~~~~~~~~~~~

- The block runs of benches model and lane have no mismatch, and the noise run leaves out the channel. The edge
  slicers' aperture delay is taken equal to the data slicers'.
- The supply is ideal. The logic's inputs are modelled by the first stages of its flops, and clk250 by one flop
  clock pin.
- The routed logic is timed with OpenRCX parasitics at two Liberty corners (section 11.6), and the crossings of
  section 4.4 are timed only there, because the simulations of the logic run without delays. No LVS or DRC of the
  logic's layout is run.
- The design decks benches/deser.sp, benches/slicer_timing.sp, benches/slicer_decision.sp (a pair's decision
  reaching the deserialiser for inputs 5, 10 and 20 mV beyond threshold), benches/slicer_ramp.sp (the thresholds
  that deck uses), benches/slicer_regen.sp (the StrongARM's output stage near threshold, with the drawn node
  loads), benches/clock_buffer.sp and benches/mixer_bias.sp gate nothing. The retiming with the real slicer pairs
  is run on the whole lane at -12, 0 and +12 codes at tt and ss_hot (section 4.3), not at plus and minus 16 codes
  or at ff_cold, and without interpolator mismatch.
- The servo's transient response to a common-mode or supply step was run once at tt in the circuit of bench dac and
  is not part of a bench.
- The margin scan through the registers runs on the model. The transistor lane is run at five of its points at tt
  and four at ss_hot (section 6.10, ``make scan-lane``), which is a make target and gates nothing.

14. Limits and open items
-------------------------

The open items stand in signoff/pending, and are summarised below.

- The clock-pin crossings lie 12.3 and 16.1 ps from the tables at tt and ss_hot against 8 ps. The clock-network run
  reads each code 1 ns after the move, and the buffers' duty-cycle loops take each move as a duty error of one
  period, so clk0 and clk180 shift in opposite directions and recover in about 3 ns. A settled table would cost
  about 1300 CPU-s a corner.
- The half-period error is 16.3 ps in one sample of 30 at tt, whose loop is still settling when the bench reads,
  and the duty error 27.61 ps, because the duty-cycle loop does not correct an error common to both outputs of a
  buffer.
- The sign-off does not hold its CPU budget of 200 CPU-min. The CI run on a clean clone of commit bc4b3b8, with the
  same bench settings, took 47 minutes on 8 cores and recorded 234.3 CPU-min of bench and fault runs (bench lane
  58.6, pi 38.8, clocks 33.7, slicer 27.7, model 25.9, the termination fault 20.6 and bench pair 19.9), over the
  budget. A second CI run, on a clean clone of commit 6245c92, recorded 194.2 CPU-min of bench and fault runs. The
  CI run on a clean clone of commit 22cc67c took 43 minutes on 8 cores, and its bench and fault runs recorded 201.8
  CPU-min (scripts/cpu_report.py): bench lane 48.2, pi 32.0, slicer 29.1, clocks 25.3, model 23.6, the termination
  fault 20.8 and bench pair 15.0 CPU-min. The same settings recorded 353.6 CPU-min in the CI run of commit d008e25,
  so the CPU time of one run moves by up to 1.75 times with the machine, and on two cores the run would not surely
  fit 120 minutes. The convergence of every setting that sets the cost, the cuts kept and those that moved a figure
  are recorded in the notes Deck bench cost and Lane bench cost (section 2 of each) and in the design failures
  (sections 18, 21 and 26). The lane's front-end and clock-network runs and bench pi's sweep settle are not
  converged at today's cost.
- The found thresholds lie 2.2 to 4.5 DAC steps inside the h1 of the di-bit responses at the three corners,
  against the 3 steps of the design review's DR3 test, because the eye at offset 0 is taller than the DAC's reach
  (section 6.4).
- The routed logic misses setup by 6.4 ns at the slow corner and hold by 1.6 and 0.7 ns at the slow and fast
  Liberty corners, and leaves one route violation (section 11.6, commit 3855680). Its flow takes 69 to 110 CPU-min
  against the 15 CPU-min that the sign-off can spend on it, so it runs as ``make flow`` and not in CI.
- The lane's sign-off simulates the schematic slicer pair. On the extracted pair bench lane meets every row but
  clock_alignment at tt, and stops in its DAC-table step at ss_hot, where the drawn StrongARM does not resolve near
  its threshold within the evaluation phase (section 11.5). On the drawn pair the lane fails PRBS7 at ss_hot,
  because the pair's decision latch loses decisions there, the CTLE's boost with one data and one edge pair
  evaluating falls below 6 dB at ss_hot, and no trimmed slicer threshold is found at ss_hot.
- The odd edge retiming fails at ss_hot at the far end of the scan in the deserialiser deck with 83 ps of
  interpolator mismatch (section 4.3). The whole lane with its real pairs retimes every stream at -12, 0 and +12
  codes, but plus and minus 16 codes and ff_cold are not run on it.
- At ss_hot and a data offset of -12 codes the transistor lane made 10 data errors in 127 bits where the model
  expects 0.04, so the lane's early phase edge lies about 3 codes inside the model's there (section 6.10).
- Bench pi's sweep settle is not converged: against an 8 ns settle its INL reads 1.25 and 1.85 degrees high at tt
  and ss_hot, and a converged settle would cost about 50 CPU-min more (Deck bench cost, section 2).
- At ss, 1.71 V, 105 C with low R and C one sample of three lost clk180 in bench clocks, and the others gave half-period
  errors of 72.2 and 19.7 ps. The duty error misses 15 ps at every crossing. The DAC span without mismatch falls to
  92.5 mV at ss_cold, and the CTLE's boost with two slicer pairs evaluating falls to 5.77 dB at ss_rc_low.
- signoff's ``at`` key does not move the kit's R and C, so the passive crossings are held by ``make crossed`` and
  not by a sign-off row.
