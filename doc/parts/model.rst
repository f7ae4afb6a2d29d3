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
PRBS7 period), and the horizontal margin at 1e-12 with 5% duty-cycle distortion, each with the noise and jitter it
assumes. With --eye-at it prints the eye at the lane's codes, even and odd paths apart, at the clock-pin crossings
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
CDR acquisition (us)                    2.05         3.07
Threshold scan (us)                     9.56         9.58
Reset to locked (us), limit 40          14.0         15.0
Locked through the next 10 us           yes          yes
Bit errors over 10,000 bits after lock  0            0
======================================  ===========  ===========

At 0 ppm the loop locked in 15.3 us with clk0 on the odd bits, so the lane's codes are moved by one UI: data
code 38, edge code 54. The found thresholds and eyes at those codes are given in the following table. The found h1
is half the difference of a path's two thresholds, and the DAC step is 3.7 mV.

==========================================================  =============  =============
Figure                                                      Even path      Odd path
==========================================================  =============  =============
Thresholds found, +h1 and -h1 slicers (mV)                  -10.2, -13.9   -10.2, -25.0
Found h1 (mV)                                               1.9            7.4
h1 of the responses at the sampling instant (mV)            11.7           10.0
Difference (DAC steps)                                      -2.6           -0.7
Conditioned eye, statistical at 1e-12 (mV)                  354            371
Conditioned eye, noiseless over the PRBS7 period (mV)       421            411
Conditioned eye over the last 1250 words of the run (mV)    404            392
==========================================================  =============  =============

The horizontal margin at 1e-12 with 5% duty-cycle distortion is 0.87 UI on the even path and 0.79 UI on the odd
path, so the estimate is 0.79 UI against the specification's stretch goal of 0.35 UI. Its bathtub is
doc/img/bathtub_tt.png, and the training trace at 0 ppm is doc/img/training_trace_tt.png.

The lane bench at tt (``signoff sim signoff/meander_eye.toml lane --corner tt``, schematic) measured the eye at
its own codes, data code 42, as 431.7 mV on the even path and 420.8 mV on the odd path. At the same codes and over
the lane's compared bits, the model gives 430.3 and 430.8 mV at the clock-pin crossings, which is -0.3% and +2.4%.
Note that one PRBS7 period of 127 bits holds only half of the patterns on each path, so the eye over a long run is
lower than over the lane's window (404 against 421 mV on the even path above).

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
