.. ============================================================================
.. slicer.rst  slicer pair: trim DAC, threshold and offset
.. ============================================================================

Slicer pair
===========

1. Design
---------

The slicer pair (spice/slicer_pair.sp) holds a +h1 and a -h1 StrongARM slicer on common inputs, an SR latch behind
each, the speculative mux and the decision latch. Each slicer has an LVT input pair of 6/0.3 um and, on the same
clocked tail, a trim pair of 2/0.3 um. A 6-bit current DAC pulls the trim gates apart, and the input that balances
the trim pair's current difference is the slicer's threshold. One DAC setting carries both the offset trim and
the +h1 or -h1 threshold.

The threshold follows the input common mode unless the trim gates move with it, because the trim pair and the
input pair share a tail. The trim loads therefore hang from an internal node (top), which a servo holds so that
the mean of the two trim gates sits on the input common mode. The servo senses the common mode through a
resistive divider from the two inputs and compares it with a replica of the trim gates' mean, and a PMOS pass
device sets top. The hold capacitors return to top, and top is decoupled to vdd, so above the servo's bandwidth
the trim gates follow the supply as the CTLE's outputs do.

Both slicers share the CTLE's outputs, so a falling integrating node kicks the shared input through the input
device's Cgd. A device with source and drain on each integrating node and its gate on the opposite input
returns the same kick to the other input, which leaves the disturbance common to both.

2. Ports
--------

The ports are unchanged from the first release, and the lane instantiates the pair as before.

=========================  =========  =========================================================================
Port                       Direction  Function
=========================  =========  =========================================================================
inp, inn                   in         Slicer inputs, from the CTLE's outputs
clk                        in         Slicer clock, evaluation while high
sel                        in         Mux select, high passes the +h1 slicer
force_en, force_val        in         Force the mux to the +h1 (force_val high) or -h1 slicer
code_p0..5, code_m0..5     in         Trim codes of the +h1 and -h1 slicer, offset binary, 63 most positive
ibias_dac                  in         20 uA from the constant-gm bias
dec                        out        Decision latch output, transparent while clk is high
vdd, vss                   supply     1.8 V supply and ground
=========================  =========  =========================================================================

3. Trim DAC and servo
---------------------

The DAC sinks c units from trim_p and 63 - c units from trim_n, so code 63 pulls trim_p lowest and gives the most
positive threshold. The parts of the DAC and its servo are listed below.

==========================  ==============================================  ===================================
Part                        Devices                                         Value
==========================  ==============================================  ===================================
Unit sinks                  nfet_01v8 0.42/2, binary weighted, 63 units     0.45 uA a unit (20 uA into 44)
Trim loads                  res_high_po 0.35/12 from top                    12.3 kohm, 5.6 mV a unit at tt
Hold capacitors             MIM 10 x 10 um, trim gate to top                200 fF
Trim pair                   nfet_01v8_lvt 2/0.3 on the slicer's tail        a third of the input width
Common-mode sense           res_high_po 0.35/196, inputs to tap to vss      200 kohm each, ratio 2/3
Replica                     two trim loads in parallel, 52 units, divider   mean of the trim gates
Amplifier                   nfet 2/1 pair, pfet 2/1 mirror, 4.5 uA tail     input range at 2/3 of the common mode
Pass device                 pfet_01v8 30/0.35 from vdd to top               86 uA, in triode at ff_cold
Compensation                MIM 0.45 pF top to amplifier, 1 pF top to vdd   dominant pole at the amplifier
Neutralisers                nfet_01v8_lvt 2.2/0.3, D and S tied             one on each integrating node
==========================  ==============================================  ===================================

The replica carries 52 units plus its own divider's current, which together equal the 63 units that each slicer's
pair of loads carries. At the operating point the mean of the trim gates sits 13 to 21 mV above the input common
mode at every corner, and top sits 55 mV under vdd at ff_cold with the common mode 50 mV above the CTLE's idle
output, the least headroom found (operating-point runs of the bench dac circuit, schematic). The sense dividers
draw about 2.4 uA from each CTLE output, so the four pairs lower its output common mode by about 4 mV.

4. Threshold against common mode and supply
-------------------------------------------

The bench dac measures one pair at codes 0, 16, 48 and 63 at the CTLE's idle output common mode, and at codes 16
and 48 with the common mode 50 mV lower and higher. The following table gives the results (schematic, runs
`signoff sim signoff/meander_eye.toml dac --corner X`, no mismatch). The common mode is that of a copy of one
CTLE leg in the bench, 1.46, 1.33 and 1.60 V at tt, ss_hot and ff_cold.

=================================================  ==========  ==========  ==========  ===================
Figure                                             tt          ss_hot      ff_cold     Limit
=================================================  ==========  ==========  ==========  ===================
Threshold at code 0 (mV)                           -135.7      -146.0      -122.8
Threshold at code 16 (mV)                          -65.5       -71.6       -59.1
Threshold at code 48 (mV)                          +69.0       +75.4       +62.4
Threshold at code 63 (mV)                          +135.8      +146.4      +122.8
Largest shift, codes 16 and 48, +-50 mV (mV)       0.04        0.35        0.35        at most 3
Span from code 31.5, smaller side (mV)             135.3       145.5       122.5       at least 100
=================================================  ==========  ==========  ==========  ===================

The same bench run on the first release's pair gives a shift of 7.30 mV at tt, which is the fault that the servo
removes. Each threshold is bisected to 0.1 mV, so shifts below that are not resolved.

The threshold scales with the supply through the bias and the common mode. At tt with vdd at 1.71, 1.80 and
1.89 V the threshold at code 48 is 67.5, 69.0 and 70.6 mV, and at code 16 it is -64.0, -65.5 and -67.0 mV
(bench dac with `--at vdd=...`).

The servo is slow against the common mode and fast against the supply. In a transient of the bench dac circuit
at tt with the clock running, a 50 mV common-mode step moved the trim gates' mean with a time constant of about
40 ns. Against common-mode changes faster than that the trim gates hold still, as all trim gates did in the
first release. A 50 mV step of vdd, which the CTLE's output common mode follows, moved the difference
between the trim gates' mean and the input common mode by at most 7 mV for about 5 ns, and by 1.3 mV after
that. These transients were run once at tt and are not part of a bench.

5. Offset and trim
------------------

The bench slicer draws 30 seeded mismatch samples at each corner. In each sample it nulls both slicers with the
inputs shorted at the common mode, by a binary search of each code as the logic's offset null does but with both
slicers searched at once, and then bisects the residual threshold and the thresholds at codes 0, 32 and 63. The raw offset is the threshold at
code 31.5, half a step below code 32, and the span is the smaller excursion of codes 0 and 63 from it. The
following table gives the results (schematic, runs `signoff sim signoff/meander_eye.toml slicer --corner X
--samples 30`).

=================================================  ==========  ==========  ==========  ===================
Figure                                             tt          ss_hot      ff_cold     Limit
=================================================  ==========  ==========  ==========  ===================
Trimmed offset, worse slicer, largest (mV)         5.72        5.72        5.34        at most 10
Trimmed offset, worse slicer, mean (mV)            3.44        3.14        3.02
Raw offset sigma, +h1 slicer (mV)                  10.96       10.27       11.49       reported at tt
Raw offset sigma, -h1 slicer (mV)                  8.24        7.79        8.66
DAC span, worse slicer, smallest (mV)              132.1       138.0       119.6       at least 100
=================================================  ==========  ==========  ==========  ===================

The raw sigma lies well above the plan's 8 mV, as in the first release, whose design failures give the cause: the
input pair runs at about 1 V of overdrive, so its integration gain is low and the latch's own mismatch passes to
the input. The DAC's span covers
three sigma of raw offset plus an h1 of 60 mV, and the trimmed offset is limited by the DAC step (about 4.3 mV
at tt) and its differential nonlinearity under mismatch.

Note that the step from code 31 to code 32 is short. Without mismatch it is 1.96 mV at tt and 1.32 mV at ss_hot,
against a mean step of 4.3 and 4.6 mV (a bisection at both codes in the circuit of the bench dac). The raw offset
taken half a mean step below code 32 therefore reads about 1.2 mV low, which shows as the mean of -2.4 mV in the
+h1 samples at tt, and leaves the sigma unchanged. The DAC stays monotonic.

6. Kickback between the slicers
-------------------------------

Both slicers evaluate on the same clock edge, so the decision of one reaches the other's inputs. The following
table gives the +h1 slicer's threshold at code 32 with the -h1 slicer at codes 0, 32 and 63, so that the -h1
slicer decides strongly high, is balanced or decides strongly low (one pair, no mismatch, schematic, an operating
point-and-one-evaluation bisection in the circuit of the bench dac).

=======================================  =====================  =====================  =====================
Neutralisers                             tt (mV)                ss_hot (mV)            ff_cold (mV)
=======================================  =====================  =====================  =====================
None (first release's core)              +6.06, +0.98, -4.02    not run                not run
2.2/0.3 um                               +0.59, +0.90, +1.21    +0.35, +0.98, +1.52    +0.20, +0.27, +0.27
=======================================  =====================  =====================  =====================

Without the neutralisers a slicer's threshold moved by about plus or minus 5 mV with the other slicer's decision,
and in the lane the other slicer of a pair usually decides strongly. The neutralisers shortened the span by about
7% (bench dac at tt, 127 to 119 mV), so the unit current went from 0.40 to 0.45 uA.

7. Timing and power
-------------------

The design deck benches/slicer_timing.sp gives the following figures at ss_hot (schematic, 10 mV input), against
the first release's pair in the same deck. The deck gates nothing and was run with signoff sim through a local
configuration that lists it as a bench.

=================================================  ================  ================
Figure at ss_hot                                   First release     This release
=================================================  ================  ================
Clock to +h1 latch output, rising (ps)             292.8             311.1
Clock to +h1 latch output, falling (ps)            257.8             275.2
Clock to dec, rising (ps)                          513.1             537.8
Mux output to closing clock edge, rising (ps)      173.9             155.5
Power of one pair (uW)                             705               862
=================================================  ================  ================

The slicer stage was already beyond the architecture's 250 ps at ss_hot in the first release. The wider trim pair
and the neutralisers load the integrating nodes and add 18 ps, and the decision latch keeps more than 150 ps of
setup margin. At tt the clock-to-dec delay is 389.7 ps and at ff_cold 287.1 ps. The servo's replica, dividers and
amplifier draw about 33 uA, and the neutralisers add switched capacitance on the integrating nodes, which
together raise the pair's power by 157 uW at ss_hot (919 uW at tt).

8. Benches
----------

The following benches serve the pair's rows. Both load the pair as in the lane: dec drives its route, the other
data pair's select pass gates and pick inverter and a deserialiser input, the clock comes through two inverters
with real edges, and each input is fed through 400 ohm of res_high_po from a copy of one CTLE leg. The inputs and
codes are DC sources altered between runs, so a sample keeps its mismatch and the circuit is never reloaded. A
run is the operating point with the clock low and one evaluation (two in bench dac), and the decision is read
from the latch output at the end of the clock's high phase.

======  ======================================================================  ==============================
Bench   Contents                                                                Rows
======  ======================================================================  ==============================
dac     Eight bisections to 0.1 mV, both slicers sharing runs, 40 to 65 CPU-s   threshold_common_mode
slicer  Offset null, then four bisections a sample, 30 samples a corner,        slicer_offset,
        13 to 17 CPU-s a sample                                                 slicer_raw_sigma, dac_span
======  ======================================================================  ==============================

A bisection whose starting interval turns out not to hold the threshold is repeated from plus or minus 0.3 V, and a
second miss stops the bench with no figures, so the row fails. At 13 to 17 CPU-s a sample, measured on a loaded
machine, the slicer bench takes 20 to 25 CPU-min at three corners, against 15 in the architecture's budget, and
the dac bench 40 to 65 CPU-s a corner.
