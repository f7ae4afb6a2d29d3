.. ============================================================================
.. cost.rst  CPU time of the deck benches
.. ============================================================================

Deck bench cost
===============

The deck benches print no CPU time of their own, so each was timed under /usr/bin/time with one ngspice thread
(signoff sim at the corners named, schematic, on a machine shared with other runs), before and after the change
of its deck. The CPU time of each bench in CI is scaled from those runs and given below. Together they come to
about 130 CPU-min before and 126 after.

===========  ====================================  ===========  ===========  ======================================
Bench        Runs in CI                            Before       After        Runs timed (signoff sim)
===========  ====================================  ===========  ===========  ======================================
clocks       30 samples at tt                      41 CPU-min   41 CPU-min   --samples 2 at tt: 164 CPU-s
pi           tt, ss_hot, ff_cold, ss_hot at -40 C  50 CPU-min   50 CPU-min   tt and ss_hot, each with its -40 C
                                                                             row: 1514 and 1521 CPU-s before,
                                                                             1568 and 1471 after
slicer       30 samples at tt, ss_hot, ff_cold     23 CPU-min   23 CPU-min   --samples 2 at tt: 31 CPU-s
dac          tt, ss_hot, ff_cold                   2.7 CPU-min  2.7 CPU-min  the three corners: 162 CPU-s
clock_edges  tt, ss_hot, ff_cold                   7.2 CPU-min  2.9 CPU-min  the three corners: 430 CPU-s before,
                                                                             177 after
ctle         30 samples at tt, the three corners   about 6      about 6      tt and --samples 2 at tt: 35 CPU-s
                                                   CPU-min      CPU-min
===========  ====================================  ===========  ===========  ======================================

Bench clock_edges counts edges and times none, so its largest step was raised from 5 to 20 ps. Every crossing then
moves by the same 1.2 to 1.6 ps and each clock still gives 80 of 80 rising edges at every corner. Bench pi saves
only the vectors that pi_meas and its power figures read, which halves its memory (2.06 to 1.08 GB at tt) and gives
the same waveform file to the byte, but not less CPU time.

The other changes tried moved the figures, and most saved little or nothing, so none was kept. They are listed
below, each tried on a copy of one run's deck (ngspice -b, schematic).

===========  ==============================  ==================  ==================================================
Bench        Change tried                    CPU time            Figures
===========  ==============================  ==================  ==================================================
clocks       largest step 50 ps, not 20 ps   45 to 51 CPU-s      duty_error_ps 22.46 to 22.77, half_period_0_180_ps
                                                                 11.29 to 11.77 (tt, sample 1)
pi           largest step 40 ps, not 20 ps   837 to 669 CPU-s    inl_deg 4.029 to 4.570, quarter_delay_ps 247.16
                                                                 to 248.42, step_glitch_codes 0.288 to 0.341 (tt)
slicer       largest step 10 ps, not 5 ps    13.7 to 14.8 CPU-s  offset_trimmed_mv 3.28 to 3.66 (tt, sample 1)
dac          largest step 10 ps, not 5 ps    162 to 108 CPU-s    threshold_cm_shift_mv 0.3516 to 0.4298 (ss_hot)
clock_edges  device bypass at 20 ps          47 to 50 CPU-s      crossings moved by up to 4.9 ps (tt)
===========  ==============================  ==================  ==================================================

A sample of bench clocks spends 15 to 24 CPU-s reading and expanding its netlist with the kit's mismatch models,
about 3 CPU-s on its operating point and 40 to 50 CPU-s on the 12 ns transient, whose step is set by the clock
edges (114 of its 1060 steps reach 20 ps). The duty-cycle loops need the first 6 ns to settle, and every period
from there to the end of the run is read, so no part of the run can be left out.

Where benches pi and clocks spend their time
--------------------------------------------

Each deck that signoff sim wrote on commit c6e604b was run again by ngspice with rusage (tt, sample 1 for bench
clocks, schematic, one thread). The following table splits the CPU seconds of the two runs.

===========  =========  ==========  =========  ===========  ===========================  ================
Bench        Netlist    Operating   Transient  Of which     Time points (accepted,       CPU under
             (s)        point (s)   (s)        load (s)     rejected)                    /usr/bin/time (s)
===========  =========  ==========  =========  ===========  ===========================  ================
pi           7.7        1.6         737.4      581.8        26989, 22 over 312.2 ns      744.1
clocks       18.1       4.5         51.1       40.4         1069, 227 over 12 ns         68.3
===========  =========  ==========  =========  ===========  ===========================  ================

In both benches the transient takes most of the time, and four fifths of that is device evaluation, so the cost
follows the number of time points. These are set by the bench clocks' edges and the 20 ps limit, and a larger limit moved
the figures (table above). The netlist time of bench clocks is the expansion of the PDK's mismatch models in
the header that signoff supplies. No change that leaves the time points alone was found beyond the saved vectors,
which are already cut, so no cut was kept for either bench and none was tried.

In bench pi, the two marker sources step by 1 ps at 264 instants, and each step is a pair of breakpoints. Where a
marker step lies 400 ps or more from every control edge (16 steps), the tt record holds about 12 more time points in
the next 400 ps than at the same phase of the bench clock without a marker step. Over all 264 steps that would be
some 3000 of the 26989 points. Taking the markers out (pi_meas would then find the windows from the schedule) moves
every time point after the first marker step, and every change of the time points tried in these benches has moved
their figures, so it was not tried.
