meander-eye slicer_pair: decision latch timing near threshold
* ============================================================================
* slicer_decision.sp  decision window of one pair with small inputs
* ============================================================================

* ---------------------------------------------------------------- settings
* thr_p and thr_m are the thresholds of codes 48 (+h1) and 16 (-h1) from bench
* dac at tt. A slicer's threshold moves towards its previous decisions, so the
* up and down terms give where a slow ramp (1 mV a bit, benches/slicer_ramp.sp)
* turned that slicer to 1 and back to 0 at the same corner. The six figures
* are (mV):
*
*   corner    thr_p    thr_m    up_p    down_p   up_m    down_m
*   tt        +68.98   -65.53   +2.51   +1.44    -1.40   -2.58
*   ss_hot    +75.39   -71.56   +1.65   -1.70    +1.73   -1.71
*   ff_cold   +62.40   -59.13   +1.43   +1.49    -0.50   -1.50
.param thr_p  = 68.98m
.param thr_m  = -65.53m
.param up_p   = 2.51m
.param down_p = 1.44m
.param up_m   = -1.40m
.param down_m = -2.58m
.param width = 438p

* ---------------------------------------------------------------- gates
* as the clock drivers of cml2cmos
.subckt slicer_decision_driver a y vdd vss
xmp1 mid a   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1 mid a   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 y   mid vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmn2 y   mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends slicer_decision_driver

* ---------------------------------------------------------------- supply and bias
vdd vdd 0 {vdd}
xbias ibias_ctle ibias_pi0 ibias_pi1 ibias_dac_a ibias_dac_c ibias_dac_d ibias_dac3 vdd 0 bias_gen
xdiode_ctle ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_pi0  ibias_pi0  ibias_pi0  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_pi1  ibias_pi1  ibias_pi1  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_dac3 ibias_dac3 ibias_dac3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwire_ibias_a ibias_dac_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ibias_c ibias_dac_c 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ibias_d ibias_dac_d 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* ---------------------------------------------------------------- input
* The idle common mode comes from a copy of one CTLE leg, as in bench dac, and
* each side reaches the pairs through the CTLE's 400 ohm load. Each level is
* set 50 ps after a falling clock edge and is judged at the next rising edge.
* After six settling bits, one group of four bits for each delta (5, 10 and
* 20 mV) judges delta below the +h1 down threshold (1 to 0), delta below the
* -h1 down threshold (0 to 0), delta above the -h1 up threshold (0 to 1) and
* delta above the +h1 up threshold (1 to 1).
xcm_top  vdd      cm_gate 0 sky130_fd_pr__res_high_po w=1.41 l=54
xcm_bot  cm_gate  0       0 sky130_fd_pr__res_high_po w=1.41 l=81
xcm_load vdd cm_idle 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xcm_in   cm_idle cm_gate cm_tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4
xcm_sink cm_tail ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=45 m=45
xcm_hold cm_idle 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vshift cm_src cm_idle 0
vsig_p sig_p cm_src pwl(0 {(100m)/2}
+ {1n} {(100m)/2} {1n+50p} {(-100m)/2} {2n} {(-100m)/2} {2n+50p} {(100m)/2}
+ {3n} {(100m)/2} {3n+50p} {(-100m)/2} {4n} {(-100m)/2} {4n+50p} {(100m)/2}
+ {5n} {(100m)/2} {5n+50p} {(100m)/2} {6n} {(100m)/2} {6n+50p} {(thr_p+down_p-5m)/2}
+ {7n} {(thr_p+down_p-5m)/2} {7n+50p} {(thr_m+down_m-5m)/2} {8n} {(thr_m+down_m-5m)/2} {8n+50p} {(thr_m+up_m+5m)/2}
+ {9n} {(thr_m+up_m+5m)/2} {9n+50p} {(thr_p+up_p+5m)/2} {10n} {(thr_p+up_p+5m)/2} {10n+50p} {(thr_p+down_p-10m)/2}
+ {11n} {(thr_p+down_p-10m)/2} {11n+50p} {(thr_m+down_m-10m)/2} {12n} {(thr_m+down_m-10m)/2} {12n+50p} {(thr_m+up_m+10m)/2}
+ {13n} {(thr_m+up_m+10m)/2} {13n+50p} {(thr_p+up_p+10m)/2} {14n} {(thr_p+up_p+10m)/2} {14n+50p} {(thr_p+down_p-20m)/2}
+ {15n} {(thr_p+down_p-20m)/2} {15n+50p} {(thr_m+down_m-20m)/2} {16n} {(thr_m+down_m-20m)/2} {16n+50p} {(thr_m+up_m+20m)/2}
+ {17n} {(thr_m+up_m+20m)/2} {17n+50p} {(thr_p+up_p+20m)/2} {18n} {(thr_p+up_p+20m)/2} {18n+50p} {(-100m)/2}
+ {19n} {(-100m)/2} {19n+50p} {(100m)/2} {20n} {(100m)/2} {20n+50p} {(-100m)/2})
vsig_n cm_src sig_n pwl(0 {(100m)/2}
+ {1n} {(100m)/2} {1n+50p} {(-100m)/2} {2n} {(-100m)/2} {2n+50p} {(100m)/2}
+ {3n} {(100m)/2} {3n+50p} {(-100m)/2} {4n} {(-100m)/2} {4n+50p} {(100m)/2}
+ {5n} {(100m)/2} {5n+50p} {(100m)/2} {6n} {(100m)/2} {6n+50p} {(thr_p+down_p-5m)/2}
+ {7n} {(thr_p+down_p-5m)/2} {7n+50p} {(thr_m+down_m-5m)/2} {8n} {(thr_m+down_m-5m)/2} {8n+50p} {(thr_m+up_m+5m)/2}
+ {9n} {(thr_m+up_m+5m)/2} {9n+50p} {(thr_p+up_p+5m)/2} {10n} {(thr_p+up_p+5m)/2} {10n+50p} {(thr_p+down_p-10m)/2}
+ {11n} {(thr_p+down_p-10m)/2} {11n+50p} {(thr_m+down_m-10m)/2} {12n} {(thr_m+down_m-10m)/2} {12n+50p} {(thr_m+up_m+10m)/2}
+ {13n} {(thr_m+up_m+10m)/2} {13n+50p} {(thr_p+up_p+10m)/2} {14n} {(thr_p+up_p+10m)/2} {14n+50p} {(thr_p+down_p-20m)/2}
+ {15n} {(thr_p+down_p-20m)/2} {15n+50p} {(thr_m+down_m-20m)/2} {16n} {(thr_m+down_m-20m)/2} {16n+50p} {(thr_m+up_m+20m)/2}
+ {17n} {(thr_m+up_m+20m)/2} {17n+50p} {(thr_p+up_p+20m)/2} {18n} {(thr_p+up_p+20m)/2} {18n+50p} {(-100m)/2}
+ {19n} {(-100m)/2} {19n+50p} {(100m)/2} {20n} {(100m)/2} {20n+50p} {(-100m)/2})
xsource_p sig_p vin_p 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xsource_n sig_n vin_n 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xwire_vin_p vin_p 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwire_vin_n vin_n 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* ---------------------------------------------------------------- clocks
* clk_a and clk_c are complementary, as clk0 and clk180, and every clock
* passes a copy of the output drivers of cml2cmos. The pulse width sets the
* high time of clk_a to about 489 ps at ss_hot, as clk90 had in the lane at
* the wrong edge bit.
vclock_a clock_src_a 0 pulse(0 {vdd} 0.5n 30p 30p {width} 1n)
vclock_c clock_src_c 0 pulse(0 {vdd} 1n   30p 30p {width} 1n)
xclock_a       clock_src_a clk_a       vdd 0 slicer_decision_driver
xclock_c       clock_src_c clk_c       vdd 0 slicer_decision_driver
xdeser_clock_a clock_src_a clk_a_deser vdd 0 slicer_decision_driver
xdeser_clock_c clock_src_c clk_c_deser vdd 0 slicer_decision_driver
xwire_clk_a clk_a 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xwire_clk_c clk_c 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xwire_clk_a_deser clk_a_deser 0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xwire_clk_c_deser clk_c_deser 0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* ---------------------------------------------------------------- pairs
* Pair a is judged, at codes 48 (+h1) and 16 (-h1). Pairs c and d are pinned
* by codes 0 (+h1 always 1) and 63 (-h1 always 0), so each dec is its sel
* retimed on clk_c. Pair c returns dec_a as pair a's sel, so pair a picks its
* slicer by its own previous bit as in the lane, and the sel of pair a flips
* just after the decision latch of pair a closes.
vhigh high 0 {vdd}
xpair_a vin_p vin_n clk_a dec_c 0 0
+ 0 0 0 0 high high 0 0 0 0 high 0
+ ibias_dac_a dec_a vdd 0 slicer_pair
xpair_c vin_p vin_n clk_c dec_a 0 0
+ 0 0 0 0 0 0 high high high high high high
+ ibias_dac_c dec_c vdd 0 slicer_pair
xpair_d vin_p vin_n clk_c dec_a 0 0
+ 0 0 0 0 0 0 high high high high high high
+ ibias_dac_d dec_d vdd 0 slicer_pair

* ---------------------------------------------------------------- loads
* dec_a reaches two pairs and a deserialiser, as a data decision does. The
* deserialiser captures dec_a while clk_a is low.
xwire_dec_a dec_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xwire_dec_c dec_c 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xwire_dec_d dec_d 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xdes_a dec_a clk_c_deser clk_a_deser high 0 clk_c_deser clk_a_deser 0 0
+ q0_a q1_a q2_a q3_a vdd 0 deser_1to4

* ---------------------------------------------------------------- figures
* Times are read at half the supply from the clk_a rising crossing of the
* judged bit. The setup figures run from the mux output to the falling
* crossing of clk_latch, which closes the decision latch. capture_errors counts
* wrong bits at the deserialiser's capture latch from bit 2 on.
.tran 2p 21n 0 5p
.meas tran t_clk_up   when v(clk_a)=vdd/2 rise=5
.meas tran t_clk_down when v(clk_a)=vdd/2 fall=5
.meas tran t_open_up  when v(xpair_a.clk_latch)=vdd/2 rise=5
.meas tran t_close_down when v(xpair_a.clk_latch)=vdd/2 fall=5
.meas tran clk_high_ps param='(t_clk_down - t_clk_up) * 1e12'
.meas tran latch_open_delay_ps  param='(t_open_up - t_clk_up) * 1e12'
.meas tran latch_close_delay_ps param='(t_close_down - t_clk_down) * 1e12'

* After the latch of pair a closes on a bit that changes, pair c passes that
* bit to sel, and the mux of pair a turns to the other slicer, which decided
* the other way. The hold figures run from the closing crossing to that turn.
.meas tran t_back_10mv_fall when v(xpair_a.mux)=vdd/2 rise=1 from=11.0n to=11.9n
.meas tran t_back_10mv_rise when v(xpair_a.mux)=vdd/2 fall=1 from=13.0n to=13.9n
.meas tran hold_slack_10mv_fall_ps param='(t_back_10mv_fall - t_close_10mv_fall) * 1e12'
.meas tran hold_slack_10mv_rise_ps param='(t_back_10mv_rise - t_close_10mv_rise) * 1e12'

.meas tran t_clk_5mv_fall   when v(clk_a)=vdd/2 rise=1 from=6.3n to=6.9n
.meas tran t_close_5mv_fall when v(xpair_a.clk_latch)=vdd/2 fall=1 from=6.7n to=7.5n
.meas tran t_arm_5mv_fall   when v(xpair_a.xslicer_p.out_p)=vdd/2 fall=1 from=6.5n to=7.5n
.meas tran t_q_5mv_fall     when v(xpair_a.hi)=vdd/2 fall=1 from=6.5n to=7.5n
.meas tran t_mux_5mv_fall   when v(xpair_a.mux)=vdd/2 fall=1 from=6.5n to=7.5n
.meas tran t_holdb_5mv_fall  when v(xpair_a.hold_b)=vdd/2 rise=1 from=6.5n to=7.5n
.meas tran t_clk_5mv_rise   when v(clk_a)=vdd/2 rise=1 from=8.3n to=8.9n
.meas tran t_close_5mv_rise when v(xpair_a.clk_latch)=vdd/2 fall=1 from=8.7n to=9.5n
.meas tran t_arm_5mv_rise   when v(xpair_a.xslicer_m.out_n)=vdd/2 fall=1 from=8.5n to=9.5n
.meas tran t_q_5mv_rise     when v(xpair_a.lo)=vdd/2 rise=1 from=8.5n to=9.5n
.meas tran t_mux_5mv_rise   when v(xpair_a.mux)=vdd/2 rise=1 from=8.5n to=9.5n
.meas tran t_holdb_5mv_rise  when v(xpair_a.hold_b)=vdd/2 fall=1 from=8.5n to=9.5n

.meas tran t_clk_10mv_fall   when v(clk_a)=vdd/2 rise=1 from=10.3n to=10.9n
.meas tran t_close_10mv_fall when v(xpair_a.clk_latch)=vdd/2 fall=1 from=10.7n to=11.5n
.meas tran t_arm_10mv_fall   when v(xpair_a.xslicer_p.out_p)=vdd/2 fall=1 from=10.5n to=11.5n
.meas tran t_q_10mv_fall     when v(xpair_a.hi)=vdd/2 fall=1 from=10.5n to=11.5n
.meas tran t_mux_10mv_fall   when v(xpair_a.mux)=vdd/2 fall=1 from=10.5n to=11.5n
.meas tran t_holdb_10mv_fall  when v(xpair_a.hold_b)=vdd/2 rise=1 from=10.5n to=11.5n
.meas tran t_clk_10mv_rise   when v(clk_a)=vdd/2 rise=1 from=12.3n to=12.9n
.meas tran t_close_10mv_rise when v(xpair_a.clk_latch)=vdd/2 fall=1 from=12.7n to=13.5n
.meas tran t_arm_10mv_rise   when v(xpair_a.xslicer_m.out_n)=vdd/2 fall=1 from=12.5n to=13.5n
.meas tran t_q_10mv_rise     when v(xpair_a.lo)=vdd/2 rise=1 from=12.5n to=13.5n
.meas tran t_mux_10mv_rise   when v(xpair_a.mux)=vdd/2 rise=1 from=12.5n to=13.5n
.meas tran t_holdb_10mv_rise  when v(xpair_a.hold_b)=vdd/2 fall=1 from=12.5n to=13.5n

.meas tran t_clk_20mv_fall   when v(clk_a)=vdd/2 rise=1 from=14.3n to=14.9n
.meas tran t_close_20mv_fall when v(xpair_a.clk_latch)=vdd/2 fall=1 from=14.7n to=15.5n
.meas tran t_arm_20mv_fall   when v(xpair_a.xslicer_p.out_p)=vdd/2 fall=1 from=14.5n to=15.5n
.meas tran t_q_20mv_fall     when v(xpair_a.hi)=vdd/2 fall=1 from=14.5n to=15.5n
.meas tran t_mux_20mv_fall   when v(xpair_a.mux)=vdd/2 fall=1 from=14.5n to=15.5n
.meas tran t_holdb_20mv_fall  when v(xpair_a.hold_b)=vdd/2 rise=1 from=14.5n to=15.5n
.meas tran t_clk_20mv_rise   when v(clk_a)=vdd/2 rise=1 from=16.3n to=16.9n
.meas tran t_close_20mv_rise when v(xpair_a.clk_latch)=vdd/2 fall=1 from=16.7n to=17.5n
.meas tran t_arm_20mv_rise   when v(xpair_a.xslicer_m.out_n)=vdd/2 fall=1 from=16.5n to=17.5n
.meas tran t_q_20mv_rise     when v(xpair_a.lo)=vdd/2 rise=1 from=16.5n to=17.5n
.meas tran t_mux_20mv_rise   when v(xpair_a.mux)=vdd/2 rise=1 from=16.5n to=17.5n
.meas tran t_holdb_20mv_rise  when v(xpair_a.hold_b)=vdd/2 fall=1 from=16.5n to=17.5n

.meas tran arm_5mv_fall_ps   param='(t_arm_5mv_fall - t_clk_5mv_fall) * 1e12'
.meas tran q_5mv_fall_ps     param='(t_q_5mv_fall - t_clk_5mv_fall) * 1e12'
.meas tran mux_5mv_fall_ps   param='(t_mux_5mv_fall - t_clk_5mv_fall) * 1e12'
.meas tran holdb_5mv_fall_ps  param='(t_holdb_5mv_fall - t_clk_5mv_fall) * 1e12'
.meas tran close_5mv_fall_ps param='(t_close_5mv_fall - t_clk_5mv_fall) * 1e12'
.meas tran setup_5mv_fall_ps param='(t_close_5mv_fall - t_mux_5mv_fall) * 1e12'
.meas tran arm_5mv_rise_ps   param='(t_arm_5mv_rise - t_clk_5mv_rise) * 1e12'
.meas tran q_5mv_rise_ps     param='(t_q_5mv_rise - t_clk_5mv_rise) * 1e12'
.meas tran mux_5mv_rise_ps   param='(t_mux_5mv_rise - t_clk_5mv_rise) * 1e12'
.meas tran holdb_5mv_rise_ps  param='(t_holdb_5mv_rise - t_clk_5mv_rise) * 1e12'
.meas tran close_5mv_rise_ps param='(t_close_5mv_rise - t_clk_5mv_rise) * 1e12'
.meas tran setup_5mv_rise_ps param='(t_close_5mv_rise - t_mux_5mv_rise) * 1e12'
.meas tran arm_10mv_fall_ps   param='(t_arm_10mv_fall - t_clk_10mv_fall) * 1e12'
.meas tran q_10mv_fall_ps     param='(t_q_10mv_fall - t_clk_10mv_fall) * 1e12'
.meas tran mux_10mv_fall_ps   param='(t_mux_10mv_fall - t_clk_10mv_fall) * 1e12'
.meas tran holdb_10mv_fall_ps  param='(t_holdb_10mv_fall - t_clk_10mv_fall) * 1e12'
.meas tran close_10mv_fall_ps param='(t_close_10mv_fall - t_clk_10mv_fall) * 1e12'
.meas tran setup_10mv_fall_ps param='(t_close_10mv_fall - t_mux_10mv_fall) * 1e12'
.meas tran arm_10mv_rise_ps   param='(t_arm_10mv_rise - t_clk_10mv_rise) * 1e12'
.meas tran q_10mv_rise_ps     param='(t_q_10mv_rise - t_clk_10mv_rise) * 1e12'
.meas tran mux_10mv_rise_ps   param='(t_mux_10mv_rise - t_clk_10mv_rise) * 1e12'
.meas tran holdb_10mv_rise_ps  param='(t_holdb_10mv_rise - t_clk_10mv_rise) * 1e12'
.meas tran close_10mv_rise_ps param='(t_close_10mv_rise - t_clk_10mv_rise) * 1e12'
.meas tran setup_10mv_rise_ps param='(t_close_10mv_rise - t_mux_10mv_rise) * 1e12'
.meas tran arm_20mv_fall_ps   param='(t_arm_20mv_fall - t_clk_20mv_fall) * 1e12'
.meas tran q_20mv_fall_ps     param='(t_q_20mv_fall - t_clk_20mv_fall) * 1e12'
.meas tran mux_20mv_fall_ps   param='(t_mux_20mv_fall - t_clk_20mv_fall) * 1e12'
.meas tran holdb_20mv_fall_ps  param='(t_holdb_20mv_fall - t_clk_20mv_fall) * 1e12'
.meas tran close_20mv_fall_ps param='(t_close_20mv_fall - t_clk_20mv_fall) * 1e12'
.meas tran setup_20mv_fall_ps param='(t_close_20mv_fall - t_mux_20mv_fall) * 1e12'
.meas tran arm_20mv_rise_ps   param='(t_arm_20mv_rise - t_clk_20mv_rise) * 1e12'
.meas tran q_20mv_rise_ps     param='(t_q_20mv_rise - t_clk_20mv_rise) * 1e12'
.meas tran mux_20mv_rise_ps   param='(t_mux_20mv_rise - t_clk_20mv_rise) * 1e12'
.meas tran holdb_20mv_rise_ps  param='(t_holdb_20mv_rise - t_clk_20mv_rise) * 1e12'
.meas tran close_20mv_rise_ps param='(t_close_20mv_rise - t_clk_20mv_rise) * 1e12'
.meas tran setup_20mv_rise_ps param='(t_close_20mv_rise - t_mux_20mv_rise) * 1e12'
.meas tran cap_2 find v(xdes_a.first_q) at=3.9n
.meas tran cap_3 find v(xdes_a.first_q) at=4.9n
.meas tran cap_4 find v(xdes_a.first_q) at=5.9n
.meas tran cap_5 find v(xdes_a.first_q) at=6.9n
.meas tran cap_6 find v(xdes_a.first_q) at=7.9n
.meas tran cap_7 find v(xdes_a.first_q) at=8.9n
.meas tran cap_8 find v(xdes_a.first_q) at=9.9n
.meas tran cap_9 find v(xdes_a.first_q) at=10.9n
.meas tran cap_10 find v(xdes_a.first_q) at=11.9n
.meas tran cap_11 find v(xdes_a.first_q) at=12.9n
.meas tran cap_12 find v(xdes_a.first_q) at=13.9n
.meas tran cap_13 find v(xdes_a.first_q) at=14.9n
.meas tran cap_14 find v(xdes_a.first_q) at=15.9n
.meas tran cap_15 find v(xdes_a.first_q) at=16.9n
.meas tran cap_16 find v(xdes_a.first_q) at=17.9n
.meas tran cap_17 find v(xdes_a.first_q) at=18.9n
.meas tran cap_18 find v(xdes_a.first_q) at=19.9n
.meas tran cap_19 find v(xdes_a.first_q) at=20.9n
.meas tran capture_errors param='(cap_2 < vdd/2 ? 1 : 0) + (cap_3 > vdd/2 ? 1 : 0) + (cap_4 < vdd/2 ? 1 : 0) + (cap_5 < vdd/2 ? 1 : 0) + (cap_6 > vdd/2 ? 1 : 0) + (cap_7 > vdd/2 ? 1 : 0)
+ + (cap_8 < vdd/2 ? 1 : 0) + (cap_9 < vdd/2 ? 1 : 0) + (cap_10 > vdd/2 ? 1 : 0) + (cap_11 > vdd/2 ? 1 : 0) + (cap_12 < vdd/2 ? 1 : 0) + (cap_13 < vdd/2 ? 1 : 0)
+ + (cap_14 > vdd/2 ? 1 : 0) + (cap_15 > vdd/2 ? 1 : 0) + (cap_16 < vdd/2 ? 1 : 0) + (cap_17 < vdd/2 ? 1 : 0) + (cap_18 > vdd/2 ? 1 : 0) + (cap_19 < vdd/2 ? 1 : 0)'
.end
