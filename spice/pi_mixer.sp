* ============================================================================
* pi_mixer.sp  current-mode phase interpolator, 64 codes a period
* ============================================================================

* ---------------------------------------------------------------- input buffer
* A limiting pair into a slow RC load. The straight or the crossed pair takes
* the tail, so sign high inverts the phasor.
.subckt pi_mixer_buffer inp inn sign ibias outp outn vdd vss
xsign_p  sign_b sign  vdd   vdd sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum inverter, static control
xsign_n  sign_b sign  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, static control
xtail    tail   ibias vss   vss sky130_fd_pr__nfet_01v8 w=40 l=1    ad=11.6  as=11.6  pd=80.58 ps=80.58  $ 400 uA, 20x the reference device
xsel_0   src_0  sign_b tail vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 50 mV drop at 400 uA
xsel_1   src_1  sign  tail  vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ as xsel_0

* straight pair
xpair_0p outn   inp   src_0 vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ fully switched by the 0.6 V clock
xpair_0n outp   inn   src_0 vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ as xpair_0p

* crossed pair
xpair_1p outp   inp   src_1 vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ as xpair_0p
xpair_1n outn   inn   src_1 vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ as xpair_0p

* The load rounds the square clock so that the weighted sum of I and Q moves
* nearly linearly with the code. Summing square edges gives tens of degrees
* of INL. With the gates of the 16 cells the small-signal time constant is
* about 250 ps at ff_cold, 320 ps at tt and 410 ps at ss_hot.
xload_p  vdd outp vss sky130_fd_pr__res_high_po w=1 l=1.9                                                $ 1 kohm with its head, 0.4 V swing
xload_n  vdd outn vss sky130_fd_pr__res_high_po w=1 l=1.9                                                $ as xload_p
xround_p outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                   $ 206 fF, holds about 10 fF of wire along the cell row
xround_n outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                   $ as xround_p
.ends pi_mixer_buffer

* ---------------------------------------------------------------- unit cell
* One 70 uA source steered to the I or the Q pair. Each cell has pairs of
* its own, so every conducting pair runs at the same current and the same
* linear range whatever the code.
.subckt pi_mixer_cell phase_ip phase_in phase_qp phase_qn ctl ibias outp outn vdd vss
xctl_p   ctl_b ctl      vdd   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum inverter
xctl_n   ctl_b ctl      vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ minimum inverter
xsource  tail  ibias    vss   vss sky130_fd_pr__nfet_01v8 w=7   l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58  $ 70 uA, 3.5x the reference device
xsteer_i src_i ctl_b    tail  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small, little charge injected on a step
xsteer_q src_q ctl      tail  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ as xsteer_i
xpair_ip outn  phase_ip src_i vss sky130_fd_pr__nfet_01v8 w=2   l=0.6  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ long, linear over the 0.4 V phasor swing
xpair_in outp  phase_in src_i vss sky130_fd_pr__nfet_01v8 w=2   l=0.6  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as xpair_ip
xpair_qp outn  phase_qp src_q vss sky130_fd_pr__nfet_01v8 w=2   l=0.6  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as xpair_ip
xpair_qn outp  phase_qn src_q vss sky130_fd_pr__nfet_01v8 w=2   l=0.6  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as xpair_ip
.ends pi_mixer_cell

* ---------------------------------------------------------------- interpolator
.subckt pi_mixer ip in qp qn cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7
+ cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 sign_i sign_q ibias
+ outp outn vdd vss

* bias
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ 20 uA reference, l=1 for matching

* phasors
xbuffer_i ip in sign_i ibias phase_ip phase_in vdd vss pi_mixer_buffer
xbuffer_q qp qn sign_q ibias phase_qp phase_qn vdd vss pi_mixer_buffer

* unit cells, high steers a cell to Q
xcell0  phase_ip phase_in phase_qp phase_qn cell0  ibias outp outn vdd vss pi_mixer_cell
xcell1  phase_ip phase_in phase_qp phase_qn cell1  ibias outp outn vdd vss pi_mixer_cell
xcell2  phase_ip phase_in phase_qp phase_qn cell2  ibias outp outn vdd vss pi_mixer_cell
xcell3  phase_ip phase_in phase_qp phase_qn cell3  ibias outp outn vdd vss pi_mixer_cell
xcell4  phase_ip phase_in phase_qp phase_qn cell4  ibias outp outn vdd vss pi_mixer_cell
xcell5  phase_ip phase_in phase_qp phase_qn cell5  ibias outp outn vdd vss pi_mixer_cell
xcell6  phase_ip phase_in phase_qp phase_qn cell6  ibias outp outn vdd vss pi_mixer_cell
xcell7  phase_ip phase_in phase_qp phase_qn cell7  ibias outp outn vdd vss pi_mixer_cell
xcell8  phase_ip phase_in phase_qp phase_qn cell8  ibias outp outn vdd vss pi_mixer_cell
xcell9  phase_ip phase_in phase_qp phase_qn cell9  ibias outp outn vdd vss pi_mixer_cell
xcell10 phase_ip phase_in phase_qp phase_qn cell10 ibias outp outn vdd vss pi_mixer_cell
xcell11 phase_ip phase_in phase_qp phase_qn cell11 ibias outp outn vdd vss pi_mixer_cell
xcell12 phase_ip phase_in phase_qp phase_qn cell12 ibias outp outn vdd vss pi_mixer_cell
xcell13 phase_ip phase_in phase_qp phase_qn cell13 ibias outp outn vdd vss pi_mixer_cell
xcell14 phase_ip phase_in phase_qp phase_qn cell14 ibias outp outn vdd vss pi_mixer_cell
xcell15 phase_ip phase_in phase_qp phase_qn cell15 ibias outp outn vdd vss pi_mixer_cell

* output load
xload_p vdd outp vss sky130_fd_pr__res_high_po w=2 l=1                                                    $ 360 ohm with its head, 0.4 V swing at 1.1 mA
xload_n vdd outn vss sky130_fd_pr__res_high_po w=2 l=1                                                    $ as xload_p
xcap_p  outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                       $ 53 fF, holds the wire along the cell row, pole near 3 GHz
xcap_n  outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                       $ as xcap_p
.ends pi_mixer
