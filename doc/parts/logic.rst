.. ============================================================================
.. logic.rst  training logic rx_logic, datasheet material
.. ============================================================================

Training logic
==============

1. Design
---------

rx_logic is the SystemVerilog logic of the receiver slice. It pairs the macro's 250 MHz half-words into 16-bit
words, trims the offset of each of the eight slicers, recovers the clock with an Alexander phase detector and a
second-order loop, sets the four data thresholds from a two-dimensional margin scan on a PRBS7 checker, and reports
its state through a register block. The sources are in rtl/, one module a file.

======================  =======================================================================================
Module                  Function
======================  =======================================================================================
rx_logic                Top level, reset synchroniser, word clock divider, output registers on clk250
word_2to1               Capture of the macro's bits on clk250 falling, pairing into data and edge words
sequencer               Bring-up states, the test that ends each state, fault causes and time-outs
threshold_engine        Offset null and threshold scan
cdr_filter              Alexander votes, proportional and integral paths, phase code p
pi_controls             Registered cell controls and signs of one interpolator, one control an update
prbs7                   PRBS7 generator and free-running checker with error counters by path and previous bit
regs                    Register block on the word clock
rx_defs                 Package of states, causes, register addresses and reset values
======================  =======================================================================================

Two clocks are used. clk250 comes from the macro's divider and captures the macro's bits on its falling edge. The
word clock clk_word is clk250 divided by two in a toggle flop, and every module except the capture, the pairing and
the output registers runs on it. The crossing is kept to one rule: the clk250 side changes the words that the word
domain reads, and takes the values that the word domain drives, only on the clk250 edge where clk_word falls. Each
side then sees the other's signals stable for half a word period around its own sampling edge. Every control that
goes to the macro (cell controls, signs, trim codes, cal_short, force_en, force_val) leaves from a flop on clk250.

Reset is asserted asynchronously and released through two flops on clk250. The word clock is held low during
reset and starts from the release. The word domain's own reset is released two clk250 cycles later, on a falling
edge of clk_word, so the first rising edge of clk_word still finds it in reset. A register write is taken from the
fifth clk250 cycle after rst_n rises.

2. Pins
-------

The pins of rx_logic are listed below. Bit k of each q stream is the k-th sample of that stream in the half-word,
so the macro's word d0 e0 d1 e1 ... d7 e7 has d(2k) = q_data_even[k], d(2k+1) = q_data_odd[k],
e(2k) = q_edge_even[k] and e(2k+1) = q_edge_odd[k], with e_k between d_k and d_(k+1).

=================================  =========  ===================================================================
Pin                                Direction  Function
=================================  =========  ===================================================================
clk250                             in         250 MHz word clock from the macro's divider
rst_n                              in         Asynchronous reset, active low
q_data_even, q_data_odd [3:0]      in         Data bits of the even and odd paths, valid at clk250 falling
q_edge_even, q_edge_odd [3:0]      in         Edge bits after the even and odd data bits
clk_word                           out        125 MHz word clock, clk250 divided by two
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
locked, fault                      out        Status
reg_write, reg_addr [5:0],         in         Register write port, sampled on clk_word rising
reg_wdata [15:0]
reg_rdata [15:0]                   out        Combinational read of reg_addr
=================================  =========  ===================================================================

The phasor signs are single bits, as the interpolator takes them. rx_valid is a single bit.

3. Registers
------------

The registers below are on the word clock. Addresses 0x00 to 0x1F hold the fixed map. Time-outs, scan settings and
results follow from 0x20. Times in words are clk_word cycles of 8 ns.

=======  ===============  ====  ==========================================================================  ========
Address  Name             Mode  Fields                                                                      Reset
=======  ===============  ====  ==========================================================================  ========
0x00     CONTROL          rw    [0] train, [1] restart (self-clearing), [2] override, [3] prbs_check        0x0009
0x01     STATUS           r     [3:0] state, [4] locked, [5] fault, [9:6] cause, [12:10] slicer index
0x02     PHASE            r     [5:0] p, [13:8] data interpolator code
0x03     H1_INIT          rw    [5:0] h1_init in DAC steps from a slicer's null code                        2
0x04     GAINS            rw    [3:0] proportional shift, [7:4] integral shift, [11:8] and [15:12] the      0xC6A4
                                same while scanning
0x05     SCAN             rw    [3:0] inner offset, [7:4] outer offset, [11:8] extension offset (0: none),  0x3EC6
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
0x2D     SCAN_RESULT      r     [3:0] data slicers whose tie stayed beyond reach, [11:4] score level of
                                data slicer d at [5+2d:4+2d] (0 offset 0, 1 inner, 2 outer)
0x2E     GENERATOR        r     Present word of the PRBS7 generator
0x2F     EDGE_CODE        r     [5:0] edge interpolator code
0x30-33  TIE_d            r     [5:0] low and [13:8] high end of the tie chosen for data slicer d
0x34     BAND_SELECT      rw    [4:0] band to read: 4 i + d, offset index i (0, +inner, -inner, +outer,      0
                                -outer, +extension, -extension) and data slicer d
0x35     BAND             r     [5:0] low and [13:8] high end of the selected band, [15] found
=======  ===============  ====  ==========================================================================  ========

In override the eight trim codes come from OVERRIDE_k and the data phase from OFFSET, the loop keeps tracking, and
the checker runs when prbs_check is set. With train low the sequencer stays in its reset state.

4. Sequencer
------------

After reset, with train set, the sequencer runs the offset null, the acquisition, the threshold scan and then stays
in run. Each state ends with a test of its own result. A failed test or a time-out stops it in the fault state,
with its cause in STATUS, until restart is written or train is cleared. The states are listed below.

=====  ========  =====================================================================================  =========
Code   State     Test that ends it                                                                      Time-out
=====  ========  =====================================================================================  =========
0      reset     Leaves at once while train is set
1      null      Every slicer finds two adjacent codes of opposite ones majority (section 5)             6 us
2      acquire   Two 64-word windows in a row, after the first, each with at least 20 % transitions      8 us
                 and early and late votes balanced within 1/8 of their sum
3      scan      Every data slicer has at least SCAN[15:12] errorless codes at offset 0 (section 7)     24 us
4      run       A 64-word window with more than 90 % one-sided votes (of at least 16), under 20 %
                 transitions, or the checker out of step while prbs_check is set is a loss of lock,
                 which returns to acquire with the thresholds kept, and from there to run
15     fault     Stays until restart or train low
=====  ========  =====================================================================================  =========

The bring-up as a whole, from the start of the null to run, has a time-out of 38 us. The budgets in "meander-eye
architecture" (section 5) are 3, 4 and 20 us for the null, the acquisition and the scan, 27 us in all. The fault
causes are listed below.

=====  ============================  =========================================================================
Cause  Name                          Meaning
=====  ============================  =========================================================================
0      none
1      offset out of range           A slicer found no pair of adjacent codes with opposite majorities; the
                                     slicer index is in STATUS[12:10]
2      null time-out                 The null did not end within NULL_TIMEOUT
3      no transitions                Acquisition timed out with fewer than 20 % transitions in its last window
4      votes unbalanced              Acquisition timed out with transitions but votes out of balance
5      too few errorless codes       A data slicer's errorless band at offset 0 is narrower than SCAN[15:12]
                                     codes or missing; the data slicer index is in STATUS[12:10]
6      scan time-out                 The scan did not end within SCAN_TIMEOUT
7      bring-up time-out             Run not reached within TOTAL_TIMEOUT
8      checker not synchronised      The checker found no clean PRBS7 within 256 words at the start of the scan
=====  ============================  =========================================================================

5. Offset null
--------------

The null sets cal_short and force_en. In the first pass force_val is high, so every stream takes its +h1 slicer,
and the four +h1 slicers are searched at once. The second pass does the same for the four -h1 slicers. Each slicer
runs a binary search of its DAC in six steps and then measures the neighbour of the result that it has not yet
seen, a seventh step. A step holds its code for 4 flush words and counts ones over 16 words, 128 samples. The null
passes where two adjacent codes L and L+1 give a ones and a zeros majority, and keeps the one whose count lies
nearer to half. A noisy pair is followed by at most two walks of one code each. A slicer with no such pair (the
search ends at code 63 with ones, at code 0 with zeros, or the walks run out) is out of range.

This rule replaces a ones-density band at the final code. With 1.5 mV of noise a band of 1/8 to 7/8 spans 3.45 mV,
less than the 3.65 mV DAC step, so a well-trimmed slicer could have no passing code. A pass takes seven steps of
21 words, at most nine, so the null takes 294 to 378 words (2.4 to 3.0 us).

After the null the data slicers are set to their null codes plus and minus h1_init and the edge slicers to plus
and minus half of it.

6. Clock recovery
-----------------

Every transition between two data bits gives a vote from the edge bit between them. The vote is early when the
edge bit equals the bit before the transition, which raises p by one step of the loop, and late when it equals the
bit after, which lowers it. The word's last edge is voted in the next word, against that word's d0. The vote sum v
of a word (-16 to 16) drives a proportional path of v 2^(16-Kp) and an integrator of v 2^(16-Ki) a word, in units of
2^-16 code, with Kp = 4 and Ki = 10 by default. While the scan runs, Kp is 6 and Ki is 12 (GAINS[15:8]), so the
code dithers less and the stored frequency wanders less. At plus and minus 12 codes a band end moves by about 6 DAC
steps for one code of phase. The integrator is clamped at 500 ppm (16777 units, 0.256 code a
word). The phase accumulator's step is limited below one code, so p moves by at most one code a word.

The data interpolator follows p plus the scan offset, the edge interpolator p + 16. Each interpolator chases its
target by one code an update. A step that moves a cell and a sign takes two updates: the sign goes in its own
update, while its phasor carries no cell, exactly as model/pi_code.hpp steps. A CDR step and a scan step that fall
in one word therefore still move the data interpolator by one code.

While the data interpolator's target or position is away from offset 0, the proportional path and the integrator
update stop, and the stored frequency keeps moving p.

7. Threshold scan
-----------------

The scan sets the four data thresholds from the checker's error counters. At each offset of a grid of data-phase
offsets (0, plus and minus 6, plus and minus 12 codes) all four data slicers search their errorless band at once,
each on the counter of its own path and previous bit. At offset 0 and plus and minus 6 a search probes first the
ends of the band found at the previous offset on the same side (codes 0 and 63 at offset 0), because there they are
often beyond reach. At the outer offsets the search is bounded by the slicer's tie of the inner level, because only
its overlap with that tie counts, and the middle is probed first. When the middle probe fails, the upper and then the
lower quarter point are probed before the band is given up, because a narrow band can lie off the middle. An open end
is then bisected. The band found at an offset bounds the search at the next offset out, because the eye narrows
outward.

A probe holds its codes for 4 flush words and counts 16 words, one word more for its update, 21 words in all. At a
non-zero offset at most 64 words are spent from the arrival at the offset, so three probes fit, and 32 words of
tracking at offset 0 follow before the next visit. The interpolator moves one code a word, so each visit also pays
the transit out and back. During the scan the checker counts only the first wrong bit of a burst and does not
resynchronise.

A threshold is scored by the smaller of its two phase margins about offset 0, on the grid, so an errorless outer
offset counts as the top score, at least 12 codes. The codes of the best score are the overlap of the bands out to
that offset, and the middle of that tie is taken when both of its ends are in reach. A band end at code 0 or 63 is
beyond reach and errorless, never a fault. When the tie of a slicer reaches code 0 or 63, the scan visits the
extension offset (plus and minus 14 codes), where the eye has narrowed inside the reach, and takes the middle of the
tie's overlap with those bands if that lies in reach. Only the slicers with such a tie search there, inside their
tie. The extension starts only when the scan has used at most 1342 words, so that its longest search (1008 words)
still ends by word 2350. A later scan keeps the tie at the code limit, whose every code is errorless out to plus and
minus 12 codes, and flags the slicer in SCAN_RESULT. A slicer whose band at offset 0 is missing or narrower than
three codes is a fault (cause 5).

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
+14 and -14        tie at code 0 or 63, by word 1342: up to 12 each     2 x 378         2 x 504
Total                                                                   1952 (15.6 us)  2350 (18.8 us)
=================  ===================================================  ==============  ==================

The typical column is an eye taller than the DAC's reach out to plus and minus 6 codes whose tie at 12 codes still
reaches a code limit, so the extension is visited. Without the extension the longest search is 2265 words, an eye
inside the reach at every offset. With it, the scan has used at most 1342 words when the extension starts, so the
longest scan is 1342 + 2 x 504 = 2350 words, 18.80 us at -200 ppm, against the 20 us budget and the 24 us time-out
(3000 words). The wait for the checker at the start of the scan is not counted, because the checker is normally in
step when acquisition passes. At plus or minus 200 ppm the stored frequency moves p by about one code every ten
words, and those steps merge with the scan's own, so the budget holds.

The scan times below were measured on the model at tt, and every run locked with 0 errors in 32000 bits after lock.
The first two rows are logic_bench cases on tests/cases/model_tt. The sweeps used the typical block data of the lane
bench's tt runs in their earlier version, with seeded swings, plus and minus 200 ppm, 0 and 5 % duty-cycle
distortion and null codes.

==========================================================================  ====  ============  ============
Run (model, tt)                                                             Runs  Longest scan  Extension
==========================================================================  ====  ============  ============
p4_budget_h1_15pct: h1 14.5 % of main, null codes 35, 26, 37, 33            1     13.02 us      not needed
p4_budget_null_54_44: h1 22.6 %, data_even_p at code 54, data_odd_m at 44   1     15.46 us      not needed
h1 15 to 19 % of main, null codes 17 to 46, swing 0.4 to 0.8                240   17.89 us      not started
h1 of 20 to 50 mV, data_even_p nulled at 54 to 60, swing 0.45 to 0.55       200   17.89 us      not started
==========================================================================  ====  ============  ============

In 214 of the 440 sweep runs a slicer's tie still reached a code limit at the end, because the scan had used more
than 1342 words before the extension could start.

8. Checker
----------

The checker predicts each bit from the received bits until two clean words in a row (not all zero) are seen. It then
loads the last seven received bits and runs free from its own state, so a wrong bit is counted once, against its
path (bit index parity) and the previous bit of its own sequence. It resynchronises after four words in a row with
six or more errors, except during the scan. The counters clear when the scan ends and on COMMAND[0]. The generator
is a free-running PRBS7 of the same polynomial (x^7 + x^6 + 1), readable in GENERATOR.

9. Verification
---------------

The make targets of the logic are listed below.

==================  ===========================================================================================
Target              What it runs
==================  ===========================================================================================
lint                Verilator --lint-only -Wall on rtl/, which must be clean
yosys-read          Yosys read_slang, hierarchy, proc and synth of rx_logic
verilated           build/verilated/Vrx_logic.h, Vrx_logic__ALL.a and libverilated.a for the model and benches
test-pi-rtl         The RTL's interpolator controls against model/pi_code.hpp over all 64 codes and every
                    one-code step both ways, the data interpolator through OFFSET and the edge interpolator
                    through forced early and late votes; part of make test
reset-test          rx_logic in Icarus with reset asserted and the clock running, and with the clock stopped,
                    released; every output and every register read must be known; part of make test
logic-bench         The logic bench (benches/logic/logic.sh), as sign-off runs it
==================  ===========================================================================================

The logic bench runs the Icarus reset test and then the cases below on the bit-by-bit model (model/sim) with the
typical block data in tests/cases/model_tt. Each case prints PASS or FAIL with its figure. The bench prints
failures, cases and reset_unknown_outputs, which sign-off holds to rows logic_bench, logic_cases and
reset_unknowns.

=========================  ==================================================================================
Case                       Check
=========================  ==================================================================================
lock_plus_200ppm           Locked within 40 us at +200 ppm, then no checker error over 2000 words; the time in
                           each state is printed
lock_minus_200ppm          The same at -200 ppm
scan_time_plus_200ppm      SCAN_WORDS of the +200 ppm run within the 20 us budget; during the scan no stay
                           away from offset 0 longer than 64 words plus the transit, at least 32 words of
                           tracking between stays, and the integrator unchanged while away
scan_time_minus_200ppm     The same at -200 ppm
dcd_5pct_thresholds        With 5 % duty-cycle distortion, each data threshold within one step of the same
                           rule applied to the model's noiseless conditioned eye of its path and previous bit
offset_out_of_reach        A slicer (edge_even_m) offset by 135 mV: fault, cause 1, slicer 5, within 6 us
idle_transmitter           No swing: fault in acquisition, cause 3 or 4 as the line's rest level falls outside or
                           inside the acquisition thresholds, within 14 us
constant_data              All ones: fault, cause 3, within 14 us
closed_eye                 130 ps rms of jitter closes the eye while the loop still acquires: fault, cause 5
loss_of_lock_relock        Locked, then 1.5 us of idle line: lock is lost and found again within the 8 us
                           acquisition time-out after the data returns
vote_direction             Forced early votes raise p, forced late votes lower it (override, training off)
r2_1_null_band             Every slicer's switching point halfway between two codes at the model's noise: no
                           fault, and each null code is one of the two
r2_3_wide_eye              Eye open beyond the outer offset: every data slicer scores the top level, no fault
r2_4_threshold_score       h1 of 40 mV: thresholds within one step of the rule on the model's eye
r2_5_scan_order            Typical eye: all four thresholds, found at once, within one step of the rule on the
                           model's eye
p1_tall_eye                Swing of 1.6 times typical: every band at offset 0 must run from code 0 to 63
                           (beyond reach, no fault), and thresholds within one step
p1_null_41_h1_60           h1 of 60 mV and data_even_p nulled at code 41: thresholds within one step
=========================  ==================================================================================

The model's eye in these cases is the model transmitter's slicer input at each path's sampling instant, over two
PRBS7 periods, at every data code that the scan held for at least 8 words at each grid offset. Each sample keeps
the bit that it has at the same code less the offset. A data slicer's band at one code is every code whose
threshold lies between the highest zero and the lowest one of its path and previous bit, each widened by two sigma
of the model's noise and jitter. The loop's code takes one or two values at each offset during a scan and each
probe sees its own, so each band end found by the scan can lie anywhere between its ends at those codes. The bench
applies the scan's rule (benches/logic/scan_rule.hpp, tested by tests/test_scan_rule.cpp) to the ends of those
spans, and to codes 1 and 62 where a span crosses them, and a threshold passes within one step of the lowest and
highest result. That span is 5 to 10 codes wide at tt, so the check bounds the scan's thresholds by the phase
precision of the loop, not by one DAC step of a single phase.

The results of the logic bench below were printed by ``signoff sim signoff/meander_eye.toml logic`` on the model
with the typical block data of tests/cases/model_tt (schematic block runs at tt). Each figure is from the model.

=========================  ======  ======================================================================
Case                       Result  Figure
=========================  ======  ======================================================================
lock_plus_200ppm           PASS    Locked at 15.20 us (null 2.36, acquisition 1.53, scan 11.27 us), 0
                                   errors in 32000 bits after lock
lock_minus_200ppm          PASS    Locked at 13.96 us (null 2.36, acquisition 2.04, scan 9.52 us), 0
                                   errors in 32000 bits after lock
scan_time_plus_200ppm      PASS    Scan 11.27 us against 20 us, longest stay 88 words, shortest tracking
                                   35 words, integrator still while away
scan_time_minus_200ppm     PASS    Scan 9.52 us against 20 us, longest stay 89 words, shortest tracking
                                   36 words, integrator still while away
dcd_5pct_thresholds        PASS    Found (span): 30 (26-33), 25 (23-29), 33 (29-34), 23 (21-27)
offset_out_of_reach        PASS    Fault at 2.39 us, cause 1, slicer 5
idle_transmitter           PASS    Fault at 10.40 us, cause 4
constant_data              PASS    Fault at 10.40 us, cause 3
closed_eye                 PASS    Fault at 7.86 us, cause 5
loss_of_lock_relock        PASS    Lock lost and found again 2.56 us after the loss
vote_direction             PASS    Early votes moved p by +25 codes, late votes by -16, over 200 words
r2_1_null_band             PASS    No fault at 0.94 mV rms of noise, every null code one of its pair
r2_3_wide_eye              PASS    All four data slicers at the top score
r2_4_threshold_score       PASS    Found (span): 34 (34-39), 20 (20-23), 35 (35-40), 19 (18-21)
r2_5_scan_order            PASS    Found (span): 34 (29-34), 27 (21-27), 33 (29-35), 25 (19-25)
p1_tall_eye                PASS    Found (span): 32 (26-37), 27 (20-30), 32 (26-37), 25 (17-28)
p1_null_41_h1_60           PASS    Found (span): 45 (43-48), 21 (17-22), 36 (36-42), 17 (16-20)
=========================  ======  ======================================================================

The found codes are in slicer order (data_even_p, data_even_m, data_odd_p, data_odd_m). In every case that
locked, the four bands at offset 0 ran from code 0 to 63, so the typical eye is itself taller than the DAC's reach
at offset 0. Only p1_tall_eye visited the extension offsets. In p1_null_41_h1_60 the band of data_even_p at
+12 codes ended at code 62, in reach, so that case did not need the extension. The same cases on nine
other sets of seeds (option --seed-offset 100 to 900) also gave 0 failures.

The reset test printed 0 unknown outputs of 516 checked. The whole bench, with the Verilator build from a clean
copy, took 32 s of wall time.

The planted fault tests/faults/cdr_vote_sign.patch takes the vote sum as late minus early, so the loop locks its
edge clock in the eye centre. The acquisition test still passes, because the votes balance there, and the scan's
checker then finds no clean PRBS7. On a patched copy the logic bench missed 10 of 17 cases.
