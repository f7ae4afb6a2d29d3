* ============================================================================
* ctle.sp  one-stage source-degenerated CTLE
* ============================================================================
.subckt ctle inp inn vcm cal_short ibias outp outn vdd vss

* ---------------------------------------------------------------- calibration control
xinv_cal_n cal_b cal_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ static control, minimum
xinv_cal_p cal_b cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ static control

* ---------------------------------------------------------------- input switches
* At ss_hot the NMOS half has 0.63 V of gate drive and barely conducts, so the
* PMOS alone sets R_on (255 ohm, 4.3 ps with the input device's 17 fF).
xsw_n_p inp cal_b     gp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58               $ helps at tt and ff_cold
xsw_p_p inp cal_short gp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58             $ R_on C_in under 5 ps at ss_hot
xsw_n_n inn cal_b     gn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58               $ helps at tt and ff_cold
xsw_p_n inn cal_short gn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58             $ R_on C_in under 5 ps at ss_hot

* ---------------------------------------------------------------- tie to vcm
xtie_n_p gp cal_short vcm vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ DC only
xtie_p_p gp cal_b     vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ DC only
xtie_n_n gn cal_short vcm vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ DC only
xtie_p_n gn cal_b     vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ DC only

* ---------------------------------------------------------------- input pair
* mult repeats m on every multi-unit device, because the kit scales mismatch
* by mult alone and m would leave it at the spread of one unit.
xin_p outn gp sp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4           $ gm 8.4 mS, gm R_L 3.4
xin_n outp gn sn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4           $ gm 8.4 mS, gm R_L 3.4

* ---------------------------------------------------------------- loads
xload_p vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=5.8                                                         $ 400 ohm, wide for matching
xload_n vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=5.8                                                         $ 400 ohm, wide for matching

* ---------------------------------------------------------------- degeneration
* The zero sits near 100 MHz so that 1 GHz lies on the boost plateau. With the
* zero at 190 MHz, low R and C at ss and 105 C left 5.7 dB of boost.
xdegen_r sp sn vss sky130_fd_pr__res_high_po w=2.85 l=3.1                                                          $ 497 ohm, leaves h1 near 15% of the main cursor
xdegen_c sp sn sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                                $ 3.22 pF, zero at 99 MHz

* ---------------------------------------------------------------- tails
xtail_ref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ unit of the tails
xtail_p   sp    ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=45 m=45        $ 45 units, 0.9 mA
xtail_n   sn    ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=45 m=45        $ 45 units, 0.9 mA
xdecouple_ibias ibias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                     $ 0.5 pF against source kick

* ---------------------------------------------------------------- wire loads
xwire_gp gp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4                                                             $ 5 fF, switch to gate
xwire_gn gn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4                                                             $ 5 fF, switch to gate
xwire_sp sp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4                                                             $ 5 fF, source to tail and C_S
xwire_sn sn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4                                                             $ 5 fF, source to tail and C_S
.ends ctle
