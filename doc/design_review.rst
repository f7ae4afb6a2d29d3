.. ============================================================================
.. design_review.rst  review findings of the plan and their cover
.. ============================================================================

Design review
=============

1. Findings of the first review
-------------------------------

The plan was reviewed before design work by passes that had no part in it, working by hand calculation from the
requirements and the plan. Each finding below was shown with a failing case. The fixes are part of the
architecture, and the last column names the run or row that shows the finding gone, or the pending key that holds
it while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With a higher code meaning a later clock, data code = edge code + 16 put clk90 before clk0, so edge samples
       fell on the wrong transition and the Alexander votes had no restoring sign.
     - Blocks lock and PRBS rows
     - Higher code is a later clock, edge code = p + 16, early vote raises p, one step an update.
     - Row pi_quarter_delay (bench pi); row clock_alignment (bench lane, edge clock through its own table);
       the logic-bench direction case and model lock from four start codes wait in pending (rx_logic, model).
   * - DR2
     - clk0 also drove the deserialisers and divider, so at ss_hot it arrived 70 to 80 ps later than the single
       code-to-time table assumed.
     - Blocks model_agreement at ss_hot
     - Equal loads on the four phases, a separate buffer output (cml2cmos outd) for the deserialisers and divider,
       a code-to-time table for each phase from the lane's own clock network, one shared transmitter delay.
     - Row clock_alignment (bench lane); model_agreement by path waits in pending (model).
   * - DR3
     - A threshold at the middle of a clipped range put +h1 at 8 to 15 mV instead of 60 to 70 mV.
     - Costs 35 to 48 % of margin
     - Threshold chosen by the widest horizontal opening within the DAC's reach, edge thresholds at half.
     - Pending (rx_logic, model). Release 1 sets thresholds from the di-bit responses in the code calculation.
   * - DR4
     - With a fixed reference the DAC step falls to 2.5 mV at ff_cold and the span to 78 mV, short of h1 plus
       three sigma of offset.
     - Costs margin
     - Constant-gm bias for the DAC unit current and the CTLE; h1 held to 60 mV at ff_cold.
     - Rows dac_span and ctle_output_offset; dac_span waits in pending (slicer bench).
   * - DR5
     - One clk0 phase cannot retime both edge streams, so half the votes became noise at tt and ss_hot.
     - CDR votes silently wrong
     - Capture on the slot's own edge, then align on clk0 rising; word order d0 e0 d1 e1 fixed.
     - Design deck benches/deser.sp, with ideal decision waveforms; row edge_errors (bench lane), not met yet; the
       deck with the real slicer pairs is pending (retiming_dr5_deck).
   * - DR6
     - An offset of +120 mV ends the bounded search at code 63 with no time-out firing; an idle transmitter winds the
       integrator up; constant data passes a vote-balance test.
     - Blocks the failing-calibration case
     - Each sequencer state ends with a test of its own result and a cause code; integrator clamped at 500 ppm.
     - Pending (rx_logic, logic_bench).
   * - DR7
     - At the outer scan columns false transitions push the edge clock outward with no lock point beyond 13 codes.
     - Risk to the margin scan
     - Proportional path and integrator frozen at non-zero offsets; 64 words out, 32 words tracking.
     - Pending (rx_logic, model).
   * - DR8
     - Stepping every code of four slicers takes 35 to 41 us; a self-synchronising checker charges one wrong bit
       three times.
     - Blocks the lock rows
     - Bounded searches with budgets of 3, 4 and 20 us; a free-running checker counting each error once.
     - Pending (lock_plus_200ppm, lock_minus_200ppm, rx_logic).
   * - DR9
     - A ripple Gray decoder in the mixer passes through codes 63, 47, 39, 35 and 33 on the step from 31 to 32.
     - Phase glitches in silicon
     - The mixers take 16 registered cell controls and two signs; one control toggles an update, a sign only while
       its phasor is empty.
     - Rows pi_step_glitch and pi_extra_edges (bench pi); tests/test_pi_code.cpp.
   * - DR10
     - Mismatch samples, repeated block runs and faults were left out of the CI time.
     - Risk to the CI time
     - A CPU budget for each bench and fault, under 200 CPU-min.
     - CI prints the CPU time of each bench from the run's report.

2. Cases of the second review
-----------------------------

A second reading of the plan raised five cases. Each was worked by hand against the plan's figures, and each held
except where the table says otherwise. The rules below are part of the logic's description, and the logic keeps
them when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule
     - Covered by
   * - R2.1
     - The null's ones-density band of 1/8 to 7/8 spans 1.15 sigma of 1.5 mV noise each way, 3.45 mV in all, less
       than the 3.65 mV step, so some well-trimmed slicers have no passing code.
     - The null passes where two adjacent codes give opposite majorities and keeps the one nearer to half; out of
       range only when no such pair exists.
     - Pending (review2_null_band).
   * - R2.2
     - With one capture edge for even data and odd edge, e1 leaves in the slot of d2 and half the votes are random.
     - Even data gets one more clk0 period of delay than odd edge; all four streams leave at one common latency.
     - Design deck benches/deser.sp checks every bit of all four streams at one latency at three corners; the lane's
       bit compare and row edge_errors use the same word order.
   * - R2.3
     - An eye wider than the scan's 0.75 UI has an edge outside the range, and "edge not found" stops bring-up on a
       good link.
     - An errorless scan limit counts as a margin of at least 12 codes; the fault stays for too few errorless steps.
     - Pending (review2_wide_eye).
   * - R2.4
     - Above about h1/2 both crossings move together, so the widest opening ties over 25 to 100 mV and does not find
       h1.
     - Each threshold is scored by the smaller of its two phase margins about offset 0, and the middle of tied
       thresholds is taken.
     - Pending (review2_threshold_score).
   * - R2.5
     - Bisecting phase for each threshold needs about 80 us against the 24 us time-out.
     - The loops are exchanged: at a few fixed phase offsets all four data thresholds are bisected at once, on the
       checker's counters for each path and previous bit.
     - Pending (review2_scan_order).

3. Review of the retiming change
--------------------------------

During design the deserialisers' capture was changed from the plan's two clk0 edges to a latch on each stream that
is open while that stream's own slicer clock is low, with an extra half-period latch on the even streams and the
divider on clk180. That change was reviewed by reading and hand calculation, by a pass that had no part in it. The
slot order d0 e0 d1 e1 and the latency of clk0 rising edges N-7 to N-4 were worked through for all four streams,
as were the hold of each capture latch against the decision latch's opening, the 1:2 and 1:4 stages, the divider's
logic and reset, and the loads and skew of the four deserialiser clock nets, with no fault found. The findings
below remain.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RT1
     - At ss_hot with the edge clock 270.5 ps late (data offset -12 codes with 83 ps of interpolator mismatch), the
       odd edge decision settles 533.5 ps after the next clk0 rising edge, and two latch delays plus the align
       latch's setup must fit in 367.5 ps. The hand estimate runs from 56 ps of margin to a failure, and the
       deserialiser deck's decision delay of at most 400 ps cannot show it.
     - Low, since the CDR's votes are frozen at such offsets
     - Rerun the deserialiser deck at ss_hot with a 513 ps decision delay and the lane's clock loads; if short, drop
       the transparent second latch from the odd streams.
     - Pending (retiming_odd_edge_ss_hot).
   * - RT2
     - The deck of DR5 with the real slicer pairs at three phase offsets does not exist; benches/deser.sp uses
       ideal decision waveforms and is not a sign-off bench, and the glitch when the decision latch opens is not
       measured.
     - Low to medium (coverage)
     - Compare q_edge with the slicers' own dec in the lane at ss_hot, and measure the glitch in the slicer timing
       deck.
     - Pending (retiming_dr5_deck).
   * - RT3
     - The plan's text still gives the old capture edges, the divider on clk0 and the old port lists.
     - Low
     - The datasheet (section 5) gives the design as built.
     - Datasheet.
