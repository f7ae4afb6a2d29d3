.. ============================================================================
.. lane_cost.rst  CPU of the lane benches' block runs and lane deck
.. ============================================================================

Lane bench cost
===============

Bench model runs the five block runs (front end, DAC table, clock network, aperture, noise) and the model. Bench
lane makes the same block runs, then runs the model and the whole transistor lane deck. Both benches run at three
corners, and the planted fault of bench model reruns it at three more. Each bench makes its own block runs in its
own run folder, so a sign-off makes them nine times. Every figure here comes from schematic runs.

1. Where the time goes
----------------------

The following table gives for each run at tt the simulated span, the time points that ngspice accepted, the CPU
seconds in CI run 3 and the part of the record that its measurement reads.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 10 50

   * - Run
     - Span (ns)
     - Time points
     - CPU (s)
     - Read by the measurement
   * - frontend
     - 118.5
     - 7945
     - 134
     - Samples whose whole span of bits was sent, the last 4.5 ns after the last bit
   * - dac_table
     - 98.7 + 206.7
     - 6542 + 43886
     - 99
     - Decisions on the 20-clock ramp of each code, after a hold of 16 clocks (40 after the jump to code 63)
   * - clock_table
     - 86.3
     - 7533
     - 428
     - One or two crossings in each 1.25 ns window, 1 ns after each move, and one window after a 5 ns hold
   * - aperture
     - 65.8
     - 15563
     - 159
     - The ramps next to the sampling instant, which lies 16 ps before to 7 ps after the table's crossing
   * - noise
     - (AC)
     - 87 + 87
     - 7
     - Both noise spectra
   * - lane
     - 118.5
     - 12875
     - 891
     - Every compared bit up to the word read at 114.2 ns, or at 118.2 ns should the last bit fall in the next word

The clock-network run and the lane deck take three quarters of bench lane, and neither could be cut without moving a
figure. The clock delay still drifts by picoseconds for several nanoseconds after a move, so the clock table moved
by up to 0.31 ps with a 4 ns final hold, 7.4 ps with 1 ns windows and 16 ps with a 0.75 ns settle (design failures,
section 18). The lane deck saves only the vectors that lane_check reads, its step is limited by the lane's own edges
(293 of its 12875 steps reached the 20 ps limit), and its tail ends 0.1 ns after the word read at ss_hot that the
last bit needs when it falls in the next word.

2. Cuts
-------

Three cuts were kept. The front-end run stops 7 ns after the last bit instead of 14 ns. The aperture run ends its
ramps 90 ps after the clock table's crossing instead of 180 ps, 41 ramps a pair instead of 56. The DAC-table run
holds code 63 for 24 clocks after the jump from code 0 instead of 40. Each left its run's output the same at tt and
ss_hot: the di-bit responses to 0.000 % of their peak, the aperture to the last digit (at ff_cold as well) and the
DAC table to 0.001 mV. The whole bench lane at tt then printed every figure but the CPU seconds as the run of the
bench on commit 6f3285d. At ss_hot its model printed the same figures as the model run on the unchanged DAC-table
run's table with the other block data of CI run 3.

The following table gives the CPU seconds of each step of bench lane before and after the cuts. Before are CI run 3
(commit 311301c) and a run of bench lane at tt on commit 6f3285d; after is bench lane on commit 496ee65. CPU seconds
of one unchanged deck moved by up to a third between runs under different loads on this machine (the clock-network
run took 391 and 417 s at tt), so the time points, which do not depend on the load, are given as well.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 24

   * - Step
     - CI run 3 tt
     - CI run 3 ss_hot
     - CI run 3 ff_cold
     - 6f3285d tt
     - After tt
     - After ss_hot
     - Time points, before to after (tt; ss_hot)
   * - frontend
     - 134.4
     - 123.3
     - 120.7
     - 83.1
     - 121.9
     - 90.9
     - 7945 to 7595; 7934 to 7584
   * - dac_table_run
     - 99.3
     - 88.0
     - 96.8
     - 92.3
     - 115.5
     - 109.5
     - 50428 to 45980; 50313 to 45880
   * - clock_run
     - 428.1
     - 364.8
     - 520.3
     - 390.8
     - 416.5
     - 355.3
     - 7533; 7035 (unchanged)
   * - aperture_run
     - 159.0
     - 190.6
     - 164.4
     - 111.3
     - 115.5
     - 119.7
     - 15563 to 11983; 15524 to 11969
   * - noise_run
     - 7.3
     - 6.5
     - 15.7
     - 5.4
     - 6.3
     - 4.6
     - unchanged
   * - lane
     - 891.3
     - 790.2
     - 1027.9
     - 816.8
     - 772.1
     - 646.6
     - 12875; 11971 (unchanged)
   * - bench total
     - 1720.6
     - 1564.6
     - 1946.8
     - 1500.8
     - 1548.9
     - 1327.9
     -

Weighted by their time points, the cuts take about 51 CPU-s from each set of block runs at CI run 3's load, some
460 CPU-s over the nine sets that a sign-off makes. Bench model stays at 11 to 13 CPU-min a corner against its 8,
bench lane at 25 to 32 against its 20, and the sign-off over its 200 CPU-min. In the CI sign-off run on commit
a19723d bench model took 815, 739 and 855 CPU-s at tt, ss_hot and ff_cold, nearly all of it in the block runs.
