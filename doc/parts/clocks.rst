.. ============================================================================
.. clocks.rst  clock buffers, mixer bias and clock figures
.. ============================================================================

Clock buffers and interpolator bias
===================================

1. Clock buffer
---------------

Each interpolator drives one differential CML-to-CMOS buffer (spice/cml2cmos.sp). clk0 and clk180 are the
complementary outputs of the data mixer's buffer, and clk90 and clk270 those of the edge mixer's buffer. The lane's
pins are unchanged.

An NMOS pair of 8/0.5 um with a 200 uA tail takes the mixer output directly, at its common mode of about
vdd - 0.2 V. Its two side currents are copied by pfet_01v8_lvt mirrors, and each stage node is sourced by one side
and sunk, through an NMOS mirror, by the other. The two stage nodes therefore swing nearly rail to rail in opposite
directions from the one crossing of the mixer output. Each stage node drives a restoring inverter, and a
cross-coupled inverter pair of a third of their strength pulls the two restoring outputs into one crossing. From
each restoring output two separate drivers run, one for the slicer clock and one for the deserialiser clock, so
the slicer clocks see only their own slicer pairs.

A duty-cycle loop takes out the offset of the mixer and of the buffer. The mean levels of out and outb are filtered
over about 20 ns, amplified by a resistor-loaded pair with a gain of about 8, and applied to a 120 uA trim pair on
the stage's diode nodes. A long high phase of out draws more current from the inn side, which shortens it. The loop
corrects the difference between the duty cycles of out and outb. An error common to both outputs (both high for too
long, or both too short) is not corrected, and it is what leaves row clock_duty unmet. The
tails of the stage, the amplifier and the trim pair copy the mixer's reference device through its bias line, so
the buffer follows the mixer's bias.

At tt one buffer draws 3.23 mW with its loads on bench pi. The two buffers therefore add about 3.4 mW to the first
lane's four buffers of 0.76 mW each, or about 1.7 pJ/bit, which puts the lane near 10.3 pJ/bit against the
specification's 30 pJ/bit. This is an estimate from the block figures, because the lane bench was not rerun with
the new buffers.

The buffer's pins are listed in the following table.

==========  =========  ==============================================================================
Pin         Direction  Function
==========  =========  ==============================================================================
inp, inn    in         Mixer output, CML, common mode near vdd - 0.2 V
ibias       in         Gate line of the mixer's 20 uA reference device (w=2, l=1)
out         out        Slicer clock in phase with inp (clk0, clk90)
outb        out        Slicer clock in phase with inn (clk180, clk270)
outd        out        Deserialiser clock in phase with out (clk0_deser, clk90_deser)
outdb       out        Deserialiser clock in phase with outb (clk180_deser, clk270_deser)
vdd, vss    supply     1.8 V supply and ground
==========  =========  ==============================================================================

Note that the loop starts from the mean levels of its operating point. When the clocks are static at time zero,
the cross-coupled pair can hold out and outb at opposite rails, and the saturated loop then keeps the clocks static
until the mean levels have moved (16 ns at tt in the exploration deck of an earlier variant). A deck that measures
the clocks within the first 100 ns must therefore set the buffer's mean nodes (xbuf_data.mean_p, xbuf_data.mean_n
and those of the edge buffer) to vdd/2 with .ic, as the clocks and pi benches do. The lane's decks do not yet.

2. Mixer bias
-------------

The mixers' swing is their tail current times a res_high_po load. The constant-gm bias of the first lane gave
12.9 uA at ss, 1.71 V and -40 C against 20 uA at tt (the design review of the first lane, item L7), so the swing
fell by about a third and the clocks lost edges. The two mixer outputs of bias_gen (ibias_pi0, ibias_pi1) now copy
a current set by a fixed share of vdd across a res_high_po replica. A divider gives a reference near 0.35 V, a
PMOS-input amplifier holds the top of the replica at that reference through an LVT source follower, and a PMOS
diode passes the current to the two output mirrors. The CTLE and DAC outputs still come from the constant-gm core,
whose current also supplies the amplifier's tail, so the constant-gm start-up starts both references.

The following table gives the mixers' reference current and the resistance of one mixer output load (res_high_po,
w=2, l=1) from benches/mixer_bias.sp (make mixer-bias, schematic). The mixer's swing is 56 times the product, so it
moves from 366 mV to 442 mV over the five conditions, against a fall by about a third with the constant-gm bias.

================================  ===============  ================  ================
Condition                         Reference (uA)   Load (ohm)        Product (mV)
================================  ===============  ================  ================
tt, 1.8 V, 27 C                   20.17            362.9             7.32
ss_hot, 1.71 V, 105 C             16.08            419.6             6.75
ff_cold, 1.89 V, -40 C            25.46            309.7             7.89
ss, 1.71 V, -40 C, high R and C   17.22            402.3             6.93
ff, 1.71 V, 105 C, low R and C    20.28            322.8             6.55
================================  ===============  ================  ================

The product still moves by about 10 % from tt, because the reference follows vdd, the replica (w=1) and the loads
(w=2) differ in width and head resistance, and the amplifier holds its input about 17 mV below the 0.35 V
reference.

3. Clock figures with mismatch
------------------------------

Bench clocks (benches/clocks.sp) holds both mixers, the bias and both buffers with the lane's loads: a slicer pair
on each slicer clock, the four deserialisers and the divider on the deserialiser clocks, and the lane's wire
capacitors. The data mixer sits at code 8 and the edge mixer at code 24, every control through an inverter, and the
bench clocks come from benches/lib/clock_source.sp behind 50 ohm. The run starts the loops' mean nodes at vdd/2,
lasts 12 ns with a 20 ps step, and clocks_meas measures the rising and falling mid-level crossings from 6 ns on.
The half-period error is the largest departure from 500 ps of clk180 after clk0 and of clk270 after clk90, and the
duty error the largest departure from 500 ps of the high time of any of the four slicer clocks.

The figures below come from signoff sim at tt with the row's 30 seeded mismatch samples (schematic).

==============================  ==================  ==================  ==================
Figure                          Least               Greatest            Limit
==============================  ==================  ==================  ==================
Half-period error (ps)          1.42                12.49               at most 15
Duty error (ps)                 1.67                29.00               at most 15
clk180 after clk0 (ps)          1.28                10.34
clk270 after clk90 (ps)         0.52                12.49
clk0 high time error (ps)       0.50                29.00
clk90 high time error (ps)      1.28                24.70
clk180 high time error (ps)     0.65                16.97
clk270 high time error (ps)     0.72                28.74
clk90 after clk0 (ps)           233.63              268.48
Buffer power, each (mW)         3.20                3.34
==============================  ==================  ==================  ==================

Row clock_half_period is met and row clock_duty is not, with 8 of the 30 samples above 15 ps. In the worst
samples both outputs of one buffer are short (or both long) by similar amounts, which is the error common to the
two outputs that the loop does not see. Without mismatch the same bench gives 1.49 ps and 3.30 ps at the 20 ps step
and 1.39 ps and 2.71 ps at a 5 ps step. The 30 samples took 33.5 CPU-min, against about 5 planned.

4. Interpolator figures
-----------------------

Bench pi drives one data mixer through inverters on every control, loads its buffer's slicer clocks with two slicer
pairs and its deserialiser clocks with the four deserialisers and the divider as wired in the lane, and steps the
code over 64 codes and across each quadrant boundary. The figures below are from signoff sim on the schematic with
the buffer as built. At tt and ff_cold the figures were read with pi_meas from the run's waveforms, because the run's
second condition (tt at -40 C, added by the project row) was stopped. ff at 1.71 V and 105 C was not run with this
buffer.

===================================  ========  ========  ========  ===============  =================
Figure                               tt        ss_hot    ff_cold   ss, 1.71 V,      Limit
                                                                   -40 C
===================================  ========  ========  ========  ===============  =================
Non-monotonic steps                  0         0         0         0                0
INL (degrees)                        4.14      10.06     3.56      6.25             at most 15
Code 16 after code 0 (ps)            249.87    250.15    250.19    248.34           234 to 266
Edge move across a step (codes)      0.41      1.21      0.26      0.64             at most 1.5
Extra or missing edges               0         0         0         0                0
Largest settled step (codes)         1.37      4.22      1.10      1.66
Duty error in the sweep (ps)         9.18      22.74     8.66      34.60
Mixer power (mW)                     3.62      2.78      4.68      3.07
Buffer power (mW)                    3.23      2.79      3.75      2.75
===================================  ========  ========  ========  ===============  =================

The INL at ss_hot rose from 3.8 degrees with the first lane's buffers to 10.1 degrees, because the differential
stage's delay depends on the mixer's amplitude, which is lowest between the phasors, and the stage is slowest at
ss_hot. The duty-cycle loop is also still moving after each 5 ns settle that follows a jump between quadrant
boundaries at ss_hot, so the settled positions on the two sides of a one-code step differ by up to 4.2 codes there.
The edge-move row is measured against those positions. The duty error in the sweep is pi_meas's figure over the
whole sweep, including the loop's response to each code step, and is not the duty row of the clocks bench.

The first buffer variant, whose loop had no amplifier, met every row at tt and at ss, 1.71 V and -40 C, but at
ss_hot it gave a rising edge only every 3 ns (recorded in the design failures).

5. Odd edge retiming at ss_hot
------------------------------

The deserialiser deck (benches/deser.sp) was run at ss_hot with the edge clocks and both edge streams 270.5 ps
late, as in the case of the review of the retiming change (make rt1, signoff sim, schematic). Its clock drivers are
the deserialiser drivers of the new buffer, and the clk90 and clk270 deserialiser nets carry the lane's 57 fF. The
results are given in the following table.

=========================  ==============  ==============  ==============  ==============
Decision delay (ps)        Data even       Edge even       Data odd        Edge odd
=========================  ==============  ==============  ==============  ==============
513                        0 of 44         0 of 44         0 of 44         12 of 44
543                        0 of 44         0 of 44         0 of 44         24 of 44
573                        0 of 44         0 of 44         0 of 44         24 of 44
=========================  ==============  ==============  ==============  ==============

The odd edge stream is short at 513 ps, so the case of the review fails and the retiming does not hold over the
margin scan's plus or minus 12 codes at ss_hot with 83 ps of interpolator mismatch. The fix named in the review,
dropping the transparent second latch from the odd streams, cannot be made in the lane's wiring, because
deser_1to4 has no port that bypasses the latch. It needs a change of the deserialiser cell, and the item stays
open. The three runs took 7.1 CPU-min.
