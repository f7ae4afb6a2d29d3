.. ============================================================================
.. lanebench.rst  model and lane benches, datasheet material
.. ============================================================================

Model and lane benches
======================

1. Design
---------

One script, benches/lane.sh, serves two command benches of the sign-off configuration. Both list every block of
the lane in their cell lists and include the corner's header and netlists. Bench model runs the block runs that
the model takes at the corner, writes them into a block folder and runs the model around the Verilated logic.
Bench lane repeats that work, since benches share no results, and goes on to the whole transistor lane on the
codes that the logic found on the model (the model's mean codes over its last 1000 words), then measures the lane
and compares the model's eye at the same codes with the lane's.

The transmitter of every run is an inline PWL in an included file (tx_pwl.sp, written by build/bin/txgen), so
ngspice sets a breakpoint at each edge and the step may grow to 20 ps between edges. A run sends an 80-bit
preamble and one 127-bit PRBS7 period. The lane's tail ends 14 ns after the last bit leaves the transmitter,
which covers the channel delay (4.8 ns), the CTLE and slicer, and the eight clock periods to the word read.

2. Block runs
-------------

The block runs are listed below with their figures.

=============  ==========================================================================  ======================
Run            Contents                                                                    Figures
=============  ==========================================================================  ======================
frontend       Termination, CTLE and bias, loaded by four slicer pairs with their clocks   frontend.dat, di-bit
               held low, PRBS7 through the channel                                         responses in the model
dac_table      One slicer pair behind an idle front end, ramps through 16 mV windows at   dac_table.txt
               codes 0, 16, 32, 48 and 63, the others on straight lines
clock_table    The lane's clock network alone (rx_clock, see below), both mixers on every  clock_table.txt,
               second code, controls and rst_div driven through inverters, logic inputs   clock_lag_PHASE_ps
               on the q outputs and clk250
aperture       Data mixer at code 0, its buffer and the two data pairs with the lane's     aperture_ps
               wires (rx_aperture), input ramps stepped in 4 ps across the clock edges
noise          .noise of the front end loaded as in the front-end run, and of a static     noise_ctle_mv_rms,
               replica of the slicer input pair                                            noise_slicer_mv_rms
=============  ==========================================================================  ======================

The clock-network and aperture netlists are made from spice/rx_lane.sp by benches/lane/rx_clock.awk, which drops
the termination, the listed instances and every instance on the listed nets, and gives the CTLE instance the
deck's own stand-in with the CTLE's ports. Every other line passes through, so these runs follow any change to the
lane's clock network and loads. In the clock-network run the stand-in holds the slicer inputs near 0.8 vdd behind
about 400 ohm, 34 mV apart, so that every slicer decides firmly.

The clock table is measured on codes 0, 2, ... 62. Both mixers start at code 62 for 8 ns, then move two codes in
one update, settle for 1 ns and are read over one clock period. The odd codes are interpolated on straight lines,
and row clock_alignment checks the interpolation wherever the lane's code is odd. The network settles slowly after
a move, so the last code is read again after a 5 ns hold, and that phase's difference is taken off the column
(clock_lag_PHASE_ps).

The aperture delay is the time from a slicer's clock-pin crossing to its effective sampling instant. The even
pair sees rising ramps at clk0 and the odd pair falling ones at clk180, each through 30 offsets, and each boundary
lies halfway between the last decision that took the new level and the first that did not (meas/aperture.hpp).
A threshold off zero moves the two boundaries in opposite directions, so their mean is the figure. The model, the
edge check and the eye all sample at the clock-pin crossing plus this delay.

The noise follows the architecture, section 6. The CTLE's output noise at the slicer input is integrated from
1 MHz to 20 GHz. The StrongARM has no operating point with gain, so its input pair is held at the middle of
integration (tail on, gates at 0.8 vdd, drains 0.25 V below vdd, trim pair at its code-32 level), and its
input-referred density is integrated up to 1/(2 T_int). T_int is taken as twice the aperture delay, because the
sampling instant lies near the middle of a window that opens at the clock edge. The model prints the method
(noise_slicer_method = 1) and the figures.

3. Lane and measurements
------------------------

The lane deck (benches/lane/lane.sp) is rx_lane with the transmitter, the channel and the bench clocks. The q
outputs and clk250 are loaded by the input stages of the logic's flops, with the devices and sizes of
sky130_fd_sc_hd__dfxtp_1 from the kit's standard-cell netlist (benches/lane/logic_load.sp). build/bin/lane_check
reads the words at clk250 falling and gives the following figures.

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
model_eye_error_pct       The model's eye at the lane's codes and sampling instants against the lane's, even
                          and odd paths apart, the worse taken (build/bin/agreement)
========================  =================================================================================

4. Results
----------

The following figures come from the schematic, with the logic's codes found on the model at each corner, in lane
bench runs (signoff sim signoff/meander_eye.toml lane --corner CORNER). The tt run has the slicer pair with its
servoed trim reference and neutralisers; the ss_hot and ff_cold runs were made on the pair before that change, and
on the same CTLE. The model's figures are estimates.

============================================  ============  ============  ============  ================
Figure                                        tt            ss_hot        ff_cold       Limit
============================================  ============  ============  ============  ================
PRBS7 errors over compared bits               0 of 127      0 of 127      0 of 127      0, at least 127
Eye height, conditioned (mVppd)               457.8         505.3         388.1         at least 70
Energy (pJ/bit)                               8.96          7.85          9.13          at most 30 at tt
Model eye against the lane's (%)              8.9           10.0          11.1          at most 20
Clock-pin crossings against the table (ps)    9.7           7.5           3.8           at most 8
Wrong edge bits (bits checked)                0 (123)       0 (122)       0 (99)        0
Data and edge codes                           40, 56        33, 49        48, 0
Aperture delay (ps)                           39.5          44.0          21.6
Noise, CTLE and slicer (mV rms)               0.66, 0.49    0.83, 0.58    0.59, 0.49
Model lock, +200 and -200 ppm (us)            16.9, 15.7    20.9, 13.4    15.7, 15.7    at most 40
Model margin, 5% DCD, 1e-12 (UI)              0.783         0.772         0.807         stretch, 0.35
============================================  ============  ============  ============  ================

Row clock_alignment is not met at tt. After every move of the interpolator the crossings lie late by up to 12 ps
and recover with a time constant of about 3.4 ns, differently at each code, so the table lies late by 6 to 10 ps
at tt, as the design failures record. The same network held at the lane's codes matched the lane within 0.1 ps.

5. Cost
-------

Each step prints its CPU seconds (cpu_STEP_s), and scripts/cpu_report.py adds them up for every bench and fault
of a sign-off run, with the total against the 200 CPU-min of the whole sign-off. CPU seconds on this machine move
by up to a third with the load of other runs. The following table gives the steps at tt from the model bench run
(signoff sim signoff/meander_eye.toml model --corner tt), with the lane step from the lane bench run at tt, and at
ss_hot from the lane bench run (signoff sim signoff/meander_eye.toml lane --corner ss_hot), all on the schematic.

=====================  ==========  ==========
Step                   tt          ss_hot
=====================  ==========  ==========
frontend               101.4       100.3
dac_table_run          76.2        105.5
clock_run              316.9       286.2
aperture_run           75.6        98.0
noise_run              3.5         6.4
model                  0.5         0.8
lane                   771.1       677.6
Bench total            574.2       1275.3
=====================  ==========  ==========

The model bench takes about 9.6 CPU-min at tt against its budget of 8, and the clock-network run is most of it: the
network costs about 4.5 CPU-s a simulated nanosecond, and the run needs 78 ns for 32 codes. The lane bench took 1275
CPU-s at ss_hot and 1632 at ff_cold (lane step 964), against 20 CPU-min, and 1324 at tt.
Both overruns stand in the pending list, and the model-row fault, which reruns the model bench at three corners,
adds about 30 CPU-min.

6. Planted fault and generated data
------------------------------------

The planted fault term_p_to_ground (tests/faults/term_p_to_ground.patch) ties the positive input's termination to
vss instead of vcm. The front-end run then puts the slicer input's eye several hundred millivolts off zero, beyond
the trim DACs' reach, and the logic does not lock, so row lock_plus_200ppm on bench model must fail. A hand run on
the design before the present CTLE put the eye about 450 mV off zero at tt, and the model on that front-end run
with clean block data did not lock at either ppm sign (fault state, cause 3). The fault reruns the model bench at the three corners.

The typical block data for the model's tests and the logic bench (tests/cases/model_tt/) are written by
make model-cases-run (mk/lanebench.mk), which runs bench model at tt and copies its block folder, with the di-bit
responses extracted by build/bin/model_dibit.

7. Coverage
-----------

The benches cover the following at every corner, on the schematic netlists with estimated wire loads:

- PRBS7 through pads and channel into the whole transistor lane on the logic's codes, 127 bits compared after an
  80-bit preamble. Such a short run proves no low error rate, and ngspice's devices are silent in transient.
- The eye at the slicer input conditioned on the previous bit, at the sampling instants, and the energy.
- The four clock-pin crossings against the table, and the edge bits against the slicer input.
- The model's lock at plus and minus 200 ppm and its horizontal margin with 5% duty-cycle distortion, from block
  runs at the same corner. Its error rates are estimates at the printed noise and an assumed 1 ps rms of jitter.

The following are not covered. The block runs have no mismatch, so the model's slicer offsets are zero and one
DAC table serves all eight slicers. The noise run leaves out the channel. The edge slicers' aperture delay is taken
equal to the data slicers'. The model leaves out slicer kickback, which row model_agreement shows. The supply is
ideal. The logic's inputs are the first stages of its flops, and clk250 is loaded by one flop clock pin, standing
for the root of the logic's clock tree.
