# meander-eye

meander-eye is a 2 Gb/s NRZ receiver slice for board-level links between accelerators, on SKY130 at 1.8 V. It takes
a differential signal from its pads, through ESD and a 100 ohm termination, equalises it in a one-stage CTLE and
samples it at half rate with speculative (partial-response) slicer pairs that take the first DFE tap. Each slicer
carries a 6-bit current DAC, referred to the input common mode by a servo, that sets both its offset trim and its
threshold. Latch deserialisers bring the two data and two edge streams to 250 MHz words, and two current-mode phase
interpolators with differential CML-to-CMOS buffers place the sampling clocks from the bench's 1 GHz quadrature
clocks. Every block of the analog lane is a hand-written SPICE subcircuit on the kit's devices. The training logic
rx_logic (SystemVerilog) nulls the slicers' offsets, recovers the clock and sets the thresholds by a margin scan, and
a C++ bit-by-bit model of the lane runs around the Verilated logic. The datasheet is doc/datasheet.rst.

```
 pad_p/n  +---------+   +------+ vin_p/n +-----------------+  dec  +------------+  q, clk250  +----------+
 --ESD--->| rx_term |-->| ctle |-------->| slicer_pair x4  |------>| deser_1to4 |------------>| rx_logic |--> rx_data
          | 100 ohm |   | CTLE |         | +h1/-h1 and mux |       | x4         |             | (RTL)    |    locked
          +---------+   +------+         +-----------------+       +------------+             +----------+
                           ^                 ^ clk0 clk90 clk180 clk270  ^ *_deser                  |
                     +----------+  +-------------+  +----------+    +---------+                    |
 ck I/Q 1 GHz ------>| pi_mixer |->| cml2cmos x2 |  | bias_gen |    | clk_div |--> clk250          |
                     | x2       |  | differential|  | gm, I*R  |    +---------+                    |
                     +----------+  +-------------+  +----------+                                   |
                           ^ cell and sign controls, trim codes, cal_short, force_en/val            |
                           +------------------------------------------------------------------------+
```

## Results

Release 2 added the training logic, the bit-by-bit model, the slicer pair's trim servo, a new CTLE split and the
differential clock buffers. Release 3 draws the slicer pair, which has a sign-off of its own on its extracted
layout. The logic is now ready for its flow: its words, loop filter and engine sums are registered, a kept clock
buffer carries the word clock, each domain releases its own reset, and an abort restores the null codes. Its
threshold engine aims each speculative slicer at the eye's centre, the model takes its clock jitter from a noise
run of the clock path, the margin scan runs through the registers on the model and at five points on the
transistor lane, and the logic goes through the stock OpenROAD flow (make flow, outside CI for its cost). Every
figure of the lane's table below comes from the CI sign-off run (`signoff run signoff/meander_eye.toml`) on a clean
clone of commit 22cc67c, on the logic's codes found on the model, except the flow rows, which come from `make flow`
on commit 3855680 (the same logic). The Netlist column says what was simulated: the schematic blocks, whose slicer
pair carries no estimated wire loads since it was drawn, the model on block data from those schematic runs, or the
routed logic. The lane does not yet run on the extracted pair, because at ss_hot the drawn pair does not resolve
near its threshold within the clock's high phase (signoff/pending, rows slicer_pair_in_lane and
slicer_pair:spec:decision_hysteresis). On the drawn pair the lane fails PRBS7 at ss_hot, because the pair's
decision latch loses decisions there, the CTLE's boost with one data and one edge pair evaluating falls below 6 dB
at ss_hot, and no trimmed slicer threshold is found at ss_hot. An empty cell is a corner at which the row is not
held.

| Row | Figure | tt | ss_hot | ff_cold | Limit | Run | Netlist |
|---|---|---|---|---|---|---|---|
| prbs_typical | PRBS7 errors over the compared bits | 0 | | | 0 | lane | schematic |
| prbs_typical_bits | PRBS7 bits compared | 127 | | | at least 127 | lane | schematic |
| prbs | PRBS7 errors over the compared bits | 0 | 0 | 0 | 0 | lane | schematic |
| prbs_bits | PRBS7 bits compared | 127 | 127 | 127 | at least 127 | lane | schematic |
| eye_height | Eye height, conditioned on the previous bit (mVppd) | 458.1 | 509.0 | 394.4 | at least 70 | lane | schematic |
| energy | Energy of the lane with clock buffers (pJ/bit) | 11.82 | | | at most 30 | lane | schematic |
| model_agreement | Model eye against the lane's (%) | 8.7 | 8.1 | 7.5 | at most 20 | lane | model against schematic |
| clock_alignment | Clock-pin crossings against the tables (ps) | 14.8 (not met) | 13.1 (not met) | 8.4 (not met) | at most 8 | lane | schematic |
| edge_errors | Wrong edge bits | 0 | 0 | 0 | 0 | lane | schematic |
| clock_half_period | Half-period error, 30 samples (ps) | 16.3 (not met) | | | at most 15 | clocks | schematic |
| clock_duty | Duty error, 30 samples (ps) | 27.61 (not met) | | | at most 15 | clocks | schematic |
| threshold_common_mode | Threshold shift for 50 mV of common mode (mV) | 0.12 | 0.43 | 0.20 | at most 3 | dac | schematic |
| ctle_boost | CTLE boost at 1 GHz over DC (dB) | 8.27 | 7.91 | 8.04 | at least 6 | ctle | schematic |
| ctle_output_offset | CTLE output offset, sigma of 30 samples (mV) | 4.41 | | | reported | ctle | schematic |
| slicer_offset | Trimmed offset, worse slicer, 30 samples (mV) | 4.97 | 4.78 | 5.91 | at most 10 | slicer | schematic |
| slicer_raw_sigma | Raw offset sigma, 30 samples (mV) | 9.66 | | | reported | slicer | schematic |
| dac_span | DAC span, worse slicer, 30 samples (mV) | 129.7 | 137.1 | 115.8 | at least 100 | slicer | schematic |
| pi_monotonic | Interpolator non-monotonic steps | 0 | 0 | 0 | 0 | pi | schematic |
| pi_inl | Interpolator INL (degrees) | 3.96 | 8.94 | 3.53 | at most 15 | pi | schematic |
| pi_quarter_delay | Code 16 after code 0 (ps) | 247.2 | 249.3 | 249.9 | 234 to 266 | pi | schematic |
| pi_step_glitch | Edge move across a quadrant step (codes) | 0.32 | 0.995 | 0.26 | at most 1.5 | pi | schematic |
| pi_extra_edges | Extra or missing edges across quadrant steps | 0 | 0 | 0 | 0 | pi | schematic |
| lock_plus_200ppm | Reset to locked at +200 ppm (us) | 16.1 | 19.5 | 15.7 | at most 40 | model | model |
| lock_minus_200ppm | Reset to locked at -200 ppm (us) | 15.6 | 16.2 | 15.6 | at most 40 | model | model |
| hmargin_dcd | Horizontal margin at 1e-12, 5 % DCD (UI) | 0.782 | 0.764 | 0.805 | at least 0.35 | model | model |
| logic_bench | Failed checks of the logic bench | 0 | | | 0 | logic | model |
| logic_cases | Cases run by the logic bench | 37 | | | at least 5 | logic | model |
| reset_unknowns | Unknown outputs after reset, in Icarus | 0 | | | 0 | logic | RTL |
| flow_setup_slow | Setup slack, routed logic, slow corner (ns) | -6.401 (not met) | | | at least 0 | make flow | routed logic |
| flow_hold_slow | Hold slack, routed logic, slow corner (ns) | -1.589 (not met) | | | at least 0 | make flow | routed logic |
| flow_setup_fast | Setup slack, routed logic, fast corner (ns) | 0.447 (not run in CI) | | | at least 0 | make flow | routed logic |
| flow_hold_fast | Hold slack, routed logic, fast corner (ns) | -0.685 (not met) | | | at least 0 | make flow | routed logic |
| flow_derate | Derate applied to the routed logic (%) | 5 (not run in CI) | | | at least 5 | make flow | routed logic |
| flow_route | Detailed-route violations of the logic | 1 (not met) | | | 0 | make flow | routed logic |

The project's own rows in the same run: pi_extra_edges_ss_cold 0 and pi_inl_ss_cold 4.16 degrees (bench pi at
ss_hot with the temperature at -40 C), and clock_edges_held 0 at the three corners. The logic bench runs on
tests/cases/model_tt, typical block data made by bench model at tt (make model-cases-run) on commit 9ca2121,
schematic, and counts two failing cases apart as listed misses (logic_case_s8_h1_typical and logic_case_s8_h1_40mv
in signoff/pending), so logic_bench reads 0. The flow rows are not measured by the sign-off, because the flow is
not one of its benches. Rows not yet met, and every part of the specification not yet built, are listed in
signoff/pending with their reasons. A short run proves no low error rate: the lane compares 127 bits after a
64-bit preamble, and ngspice's devices are silent in transient.

The drawn slicer pair's own sign-off (`signoff run signoff/slicer_pair.toml`) in the same CI run is given below.
At ss_hot the hysteresis ramps find no threshold, so that row has no figure there.

| Check or row | Figure | tt | ss_hot | ff_cold | Limit | Netlist |
|---|---|---|---|---|---|---|
| drc | DRC errors, KLayout deck and Magic | 0 | | | 0 | layout |
| lvs | Layout against schematic | match | | | match | layout |
| decision_setup | Mux crossing to clk_latch falling (ps) | 271.5 | 153.9 | 360.4 | at least 100 | extracted |
| decision_hysteresis | Rising against falling threshold, codes 0, 31, 63 (mV) | 0.9 | none found (not met) | 0.8 | at most 1 | extracted |
| systematic_offset | Mean threshold at codes 31 and 32 (mV) | 1.10 | 0.18 | 0.55 | at most 2 | extracted |
| slicer_pair.area_um2 | Area (um2) | 20944 | | | | layout |
| slicer_pair.wiring_fF | Extracted wiring capacitance (fF) | 1662.8 | | | | extracted |

## Use

Everything CI runs (unit tests, lint and synthesis read of the logic, the channel check, the drawn slicer pair, then
the whole sign-off of each configuration in signoff/):

    make check

The slicer pair's layout, drawn into build/layout/slicer_pair.gds, and its own sign-off (DRC, LVS, extraction, the
setup bench on the extracted pair and the layout fault):

    make layout
    signoff run signoff/slicer_pair.toml

The sign-off does not hold its CPU budget of 200 CPU-min. The CI run on a clean clone of commit bc4b3b8, with the
same bench settings, took 47 minutes on 8 cores and recorded 234.3 CPU-min of bench and fault runs (bench lane
58.6, pi 38.8, clocks 33.7, slicer 27.7, model 25.9, the termination fault 20.6 and bench pair 19.9), over the
budget. The CI run on a clean clone of commit 22cc67c on 8 cores took 43 minutes, and scripts/cpu_report.py on its
run folders gave 201.8 CPU-min of bench and fault runs (bench lane 48.2, pi 32.0, slicer 29.1, clocks 25.3, model
23.6, the termination fault 20.8 and the slicer pair's bench pair 15.0), while the children's time of the whole CI
run was 205.3 CPU-min. The same bench settings gave 353.6 CPU-min in the CI run of commit d008e25, so the CPU time
of one run moves by up to 1.75 times with the machine it lands on, and on two cores the run would not surely fit
120 minutes (signoff/pending, cost_signoff). A second CI run, on a clean clone of commit 6245c92 (documents and
pending text only changed), took 41 minutes and recorded 194.2 CPU-min of bench and fault runs (197.9 with the
build and tests), with the same figures. At the end of its log CI prints the CPU of the build, the tests and both
sign-offs, and then the report of scripts/cpu_report.py on the run folders build/signoff/meander_eye and
build/signoff/slicer_pair, which gives the wall time of each check and the CPU that every bench and fault run
recorded for itself, against the budget. The wall times of the sign-off and the CPU of the benches given here are
taken from that report.

The transistor lane at the typical corner:

    make lane

The logic bench, as sign-off runs it:

    make logic-bench

The model at the typical corner on the committed block data, writing its codes, training trace and bathtub into
build/model_tt:

    make model-run

The margin scan through the registers on the model, set against its statistical eye (typical block data unless
MARGIN_BLOCKS and MARGIN_CORNER are given, about 80 CPU-s a corner):

    make margin-scan

The whole transistor lane at the margin scan's phase limits (-12, 0 and +12 codes) and at two thresholds beside
the trained ones, at tt and ss_hot, with the retiming of every stream checked against its pair's own decisions
(about 60 CPU-min a corner, not part of CI):

    make scan-lane

The logic synthesised onto sky130_fd_sc_hd and timed by OpenSTA at the slow and fast Liberty corners with ideal
clocks (pre-layout, gates nothing), and the logic through the stock OpenROAD flow, routed and timed at both
corners (about 110 CPU-min and an hour on two threads, not part of CI):

    make sta
    make flow

The block benches at the crossings of the specified ranges, and the equalisation study of the CTLE splits (neither
is part of CI):

    make crossed
    make eq-study

The plots in doc/img (the channel's loss, the model's training trace and bathtub, the margin scan at tt, the
layout):

    make plots

## Tools

The project needs ngspice 45, g++ with C++17, GNU make, rsync, patch, Verilator 5.046, Icarus Verilog 13, Yosys with
read_slang built in, OpenSTA and OpenROAD with the stock flow in $FLOW_HOME (for make sta and make flow), Magic, Netgen and KLayout, and the SKY130 kit under $PDK_ROOT. The plots need python3 with numpy
and matplotlib, which the plot targets install into a virtual environment under build/, and the layout plot needs
KLayout's Python module ($PYTHON_EXE, or a virtual environment of its own).

Sign-off is judged by `signoff`, a tool the project needs and does not contain. `signoff run
signoff/meander_eye.toml` runs every bench at the corners of the specification and holds each figure to its limit,
and `signoff run signoff/slicer_pair.toml` checks the drawn slicer pair.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and rx_lane.sp, which joins them |
| layout/ | The Magic script that draws the slicer pair |
| rtl/ | The training logic rx_logic, one SystemVerilog module a file, and a simulation model of the kit's clock buffer that it instantiates (rtl/sim) |
| flow/ | The logic's constraints, synthesis and timing scripts, and its OpenROAD flow configuration and script |
| benches/ | Sign-off decks, the lane and model bench script and its decks, the logic bench, design decks, the crossed-corner and equalisation runs, bench-side sources and channel |
| model/ | Di-bit extraction, code calculation, the interpolator code map, and the bit-by-bit model around the Verilated logic (model/sim) |
| meas/ | Measurements of the benches (C++) |
| gen/ | Generators of the channel, the transmitter pattern and the stimuli (C++) |
| tests/ | Unit tests, test inputs and typical block data (tests/cases) and planted faults (tests/faults) |
| scripts/ | Plots and the CPU report of a sign-off run |
| mk/ | Make rules of the logic, the model, the benches, the clocks, the crossed corners and the study |
| doc/ | Datasheet, design review, design failures, plots |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
