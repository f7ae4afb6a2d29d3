.. ============================================================================
.. model.rst  bit-by-bit lane model, datasheet material
.. ============================================================================

Bit-by-bit model
================

1. Design
---------

The model (model/sim/) runs the Verilated rx_logic against a bit-by-bit picture of the analog lane. For every
250 MHz word it places the four sampling instants of each of four clock periods from the interpolator codes that the
logic drives, builds the slicer input at each instant from the even and odd bit responses of the transistor front
end, adds noise and jitter, decides every slicer against its DAC threshold and offset, applies the speculative muxes
and hands the 16 bits to the logic. The codes that the logic drives act on the next word. All random numbers come
from one seeded generator, so a run is repeatable.

The bit responses are fitted to the front-end run's PRBS record as in "Half-Rate Decision-Feedback Equalization
Di-Bit Response Analysis and Evaluation" (section 3): at every phase of the 2-UI period, the samples are a linear
function of the bits around them, with one response for even and one for odd bits. The di-bit responses of that
paper are the sum and difference of an even and the next odd response.

2. Equations
------------

Bit n of the transmitter starts at

.. math::

   t_n = t_d + \lfloor n/2 \rfloor \, 2 T + (n \bmod 2)\,T(1 + d), \qquad T = T_0 (1 + 10^{-6}\,\mathrm{ppm})

where :math:`t_d` is the delay from the bench bit clock to the transmitter (shared with the lane deck), :math:`T_0`
is 500 ps and :math:`d` is the duty-cycle distortion (even bits last :math:`T(1+d)`, odd bits :math:`T(1-d)`). A bit
of width :math:`w` and parity :math:`p` gives the response :math:`s_p(\tau) - s_p(\tau - w)`, where
:math:`s_p(\tau) = \sum_{k \ge 0} h_p(\tau - k T_0)` is the step response built from the fitted bit response
:math:`h_p`. Frequency offset and duty-cycle distortion therefore reshape the responses rather than shift them. The
slicer input is

.. math::

   v(t) = v_{os}(t - t_d) + \sum_n a_n \left[ s_{p(n)}(t - t_n) - s_{p(n)}(t - t_{n+1}) \right] + n_{ctle}

with symbols :math:`a_n = \pm 1` and :math:`v_{os}` the fitted offset over one 2-UI period. A slicer of phase
:math:`\phi` samples at :math:`t = 1000\,\mathrm{ps}\,(4j + i) + C_\phi(c) + t_{ap} + \epsilon`, where :math:`C_\phi`
is that phase's code-to-time table on the unwrapped mixer code :math:`c`, :math:`t_{ap}` is the aperture delay and
:math:`\epsilon` is Gaussian jitter. Slicer :math:`k` decides 1 when

.. math::

   v + n_k > V_k(\mathrm{code}_k) + v_{os,k}

with :math:`V_k` its DAC table and :math:`n_k` its own noise. The CTLE noise :math:`n_{ctle}` is common to the two
slicers of a sampling instant. A data mux takes its +h1 slicer when the other path's last decision is 1, and an edge
mux when the data decision before its edge is 1.

The statistical eye follows section 4 of the same paper. At an instant :math:`\tau` after the start of a bit of
parity :math:`p`, the cursors other than the main one and h1 (and h1 too without the tap) are convolved as
independent equiprobable symbols on a 0.2 mV grid, the noise is added as a Gaussian, and the jitter as a Gaussian
mixture of instants on a 0.5 ps grid. The eye height is the lowest one level less the highest zero level, each taken
at the target rate, for each value of the previous bit, and the smaller of the two. The horizontal margin is the span
of instants around the best one in which the mean error rate of both conditions, at the thresholds of the best
instant, stays at or below the target.

3. Inputs
---------

Every input comes from a block run at the corner being modelled. The block-data folder holds the following files.

==================  ===========================================================================================
File                Content and source
==================  ===========================================================================================
dibit.txt           Even and odd bit responses on a 5 ps grid and the offset over one 2-UI period, fitted to the
                    front-end run (build/bin/model_dibit); frontend.dat, bits.txt and tx.txt can stand in its place
dac_table.txt       Threshold of the +h1 and -h1 slicers against code, from the DAC table run; an optional
                    dac_table_PAIR.txt overrides it for one pair
clock_table.txt     Time from the bench clock's rising crossing to each slicer clock pin against its mixer's code
blocks.txt          Aperture delay, CTLE and slicer noise, the noise method, the assumed jitter, the CTLE's
                    rest offset and optional slicer offsets, as name = value lines
==================  ===========================================================================================

A missing file, key or column, an unknown key, a bad number, a wrong row count, a table that does not rise with
the code and a response table off its grid all stop the model.

The noise figures come from three small decks in model/sim/blocks/, run by make_blocks.sh on a lane run folder.

=======================  ======================================================================================
Deck                     Figure
=======================  ======================================================================================
noise_ctle.sp            CTLE differential output noise, .noise from 1 MHz to 20 GHz with the four slicer pairs
                         in precharge as load, and the CTLE's output offset at rest
slicer_aperture.sp       Aperture delay: a 20 mV step through 400 ohm swept across the clock edge by bisection,
                         the input crossing at the flip less the clock-pin crossing; integration time T_int from
                         the clock crossing to the integrating nodes falling by 0.45 V
slicer_noise.sp          Slicer input-referred noise on a static replica of the input pair, trim pair and tail
                         at the integration point (clock high, drains halfway down), integrated to 1/(2 T_int)
=======================  ======================================================================================

4. Outputs
----------

build/bin/model prints its figures as name = number lines. At +200 and -200 ppm it trains from reset and prints
the time spent in each sequencer state and the time to the locked bit of the STATUS register. At 0 ppm it trains
again, runs 2000 more words and takes the mean codes over the last 1000, which it writes for the lane in the
release-1 format (codes.txt and codes.sp). It prints each data path's found thresholds beside the h1 of its
responses at the found phase, the conditioned eye at the found codes (statistical at 1e-12, and noiseless over the
PRBS7 period), and the horizontal margin at 1e-12 with 5% duty-cycle distortion (d = 0.05, even bits of 525 ps and odd bits of
475 ps), each with the noise and jitter it assumes. With --eye-at it prints the eye at the lane's codes, even and odd paths apart, at the clock-pin crossings
as the lane measures it. build/bin/stat_eye prints the statistical eye and margin of a dibit.txt with the tap on
and off.

5. Model results at tt
----------------------

The figures below come from one run of ``build/bin/model --blocks tests/cases/model_tt`` (seed 1), the model on
block data from schematic runs at tt. The noise is 0.72 mV rms from the CTLE and 0.61 mV rms from each slicer (static
replica at 1.12 mA, integrated to 11.9 GHz with T_int = 42 ps), 0.94 mV rms together. The jitter is an assumed
1 ps rms, and the aperture delay is 36.5 ps. The whole run takes about 0.5 s of CPU.

The following table gives the bring-up at both frequency offsets.

======================================  ===========  ===========
Figure                                  +200 ppm     -200 ppm
======================================  ===========  ===========
Offset null (us)                        2.37         2.37
CDR acquisition (us)                    1.54         2.05
Threshold scan (us)                     11.26        9.46
Reset to locked (us), limit 40          15.2         13.9
Locked through the next 10 us           yes          yes
Bit errors over 10,000 bits after lock  0            0
======================================  ===========  ===========

At 0 ppm the loop locked in 15.2 us with clk0 on the odd bits, so the lane's codes are moved by one UI: data
code 38, edge code 54. The found thresholds and eyes at those codes are given in the following table. The found h1
is half the difference of a path's two thresholds, and the DAC step is 3.7 mV.

==========================================================  =============  =============
Figure                                                      Even path      Odd path
==========================================================  =============  =============
Thresholds found, +h1 and -h1 slicers (mV)                  -10.2, -13.9   -10.2, -21.3
Found h1 (mV)                                               1.9            5.6
h1 of the responses at the sampling instant (mV)            11.7           10.0
Difference (DAC steps)                                      -2.6           -1.2
Conditioned eye, statistical at 1e-12 (mV)                  354            371
Conditioned eye, noiseless over the PRBS7 period (mV)       421            411
Conditioned eye over the last 1000 words of the run (mV)    404            392
==========================================================  =============  =============

The horizontal margin at 1e-12 with 5% duty-cycle distortion is 0.87 UI on the even path and 0.79 UI on the odd
path, so the estimate is 0.79 UI against the specification's stretch goal of 0.35 UI. Its bathtub is
doc/img/bathtub_tt.png, and the training trace at 0 ppm is doc/img/training_trace_tt.png.

The model's eye is compared with the transistor lane's in the following table, at the same codes and over the
lane's 127 compared bits, both taken at the clock-pin crossings. The first column is the lane bench at tt at its
release-1 codes (``signoff sim signoff/meander_eye.toml lane --corner tt``, schematic). The second is the same
lane deck run by hand with the codes written by this model run (codes.sp), which gave 0 errors over 127 bits and
0 wrong edge bits out of 127.

==========================================  ====================  ====================
Figure                                      Data code 42          Data code 38 (model)
==========================================  ====================  ====================
Lane eye, even and odd path (mV)            431.7, 420.8          400.8, 394.3
Model eye, even and odd path (mV)           430.3, 430.8          419.0, 411.5
Model against lane, even and odd path       -0.3%, +2.4%          +4.5%, +4.4%
==========================================  ====================  ====================

Note that one PRBS7 period of 127 bits holds only half of the patterns on each path, so the eye over a long run
is lower than over the lane's window (404 against 421 mV on the even path above).

6. Limits of the model
----------------------

The following effects are left out or simplified.

- Slicer kickback on the CTLE output is not modelled. The front-end run holds the slicers in precharge, and the
  comparison with the transistor lane (model_agreement) shows its cost.
- The bit responses span 3 UI before and 16 UI after their peak. The front end's slower settling lies beyond that
  span and ends up in the fitted offset, which at tt is -12.6 mV from the idle start of the front-end run. The model
  keeps that offset on the signal, as the lane sees it in its compared window, and uses the CTLE's rest offset while
  cal_short is high.
- Noise is Gaussian and white within its band, the CTLE's and the slicers' are independent, and the jitter is an
  assumed 1 ps rms on every instant, because devices are silent in transient and no jitter run exists.
- The mixer controls take effect one word after the logic drives them, and the sampled bits reach the logic two
  words after they are taken. The interpolator's settling after a step is not modelled.
- The statistical eye treats the symbols as independent, which is more pessimistic than the PRBS7 period.

7. Interface for other programs
-------------------------------

Programs that run the model include model/sim/model.hpp and link the Verilated logic with the flags of
mk/model.mk (MODEL_CXXFLAGS, MODEL_LIBS). A ``sim::Model`` is built on a ``sim::Blocks`` from
``sim::load_blocks`` and a ``sim::Knobs``, and offers reset, a step of one clk250 cycle, register reads and writes
through the logic's register port, the time since reset and the mean codes over the last words. The knobs are
listed in the following table, and they may be changed between steps.

=================  ==========================================================================================
Knob               Effect
=================  ==========================================================================================
ppm, dcd           Transmitter bit period (positive ppm is slower) and duty-cycle distortion
seed               Noise, jitter and the PRBS7 start state
extra_offset_mv    Added to each slicer's offset, for example to push one beyond the DAC's reach
null_code          Sets a slicer's offset so that its threshold is 0 at the given code
h1_mv              Sets h1 of both bit responses at one UI after their peak
pattern            PRBS7, idle (front end at rest), constant ones or zeros
amplitude          Scale of the transmitted swing, for a closed eye
edge_force         Every edge sample equal to the bit before it (early) or after it (late)
noise_scale        Factor on both noise figures
jitter_rms_ps      Replaces the assumed jitter
=================  ==========================================================================================
