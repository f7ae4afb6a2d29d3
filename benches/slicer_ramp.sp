meander-eye slicer_pair: thresholds on a slow ramp, both directions
* ============================================================================
* slicer_ramp.sp  slicer thresholds after runs of equal decisions
* ============================================================================

* ---------------------------------------------------------------- settings
* thr_p and thr_m are the thresholds of codes 48 (+h1) and 16 (-h1) from bench
* dac at tt (ss_hot +75.39 and -71.56 mV, ff_cold +62.40 and -59.13 mV).
.param thr_p  = 68.98m
.param thr_m  = -65.53m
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
* each side reaches the pairs through the CTLE's 400 ohm load. The input rises
* from 8 mV below thr_m to 8 mV above it and falls back, 1 mV a bit, and then
* does the same about thr_p.
xcm_top  vdd      cm_gate 0 sky130_fd_pr__res_high_po w=1.41 l=54
xcm_bot  cm_gate  0       0 sky130_fd_pr__res_high_po w=1.41 l=81
xcm_load vdd cm_idle 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xcm_in   cm_idle cm_gate cm_tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4
xcm_sink cm_tail ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=45 m=45
xcm_hold cm_idle 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vshift cm_src cm_idle 0
vsig_p sig_p cm_src pwl(0 {(100m)/2} 4.9n {(100m)/2} 5n {(thr_m-8m)/2} 21n {(thr_m+8m)/2} 37n {(thr_m-8m)/2} 37.1n {(thr_p-8m)/2} 53n {(thr_p+8m)/2} 69n {(thr_p-8m)/2})
vsig_n cm_src sig_n pwl(0 {(100m)/2} 4.9n {(100m)/2} 5n {(thr_m-8m)/2} 21n {(thr_m+8m)/2} 37n {(thr_m-8m)/2} 37.1n {(thr_p-8m)/2} 53n {(thr_p+8m)/2} 69n {(thr_p-8m)/2})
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
* Each figure is the input at the clock edge that turned the slicer, less the
* threshold from bench dac, in mV. The edge is taken 0.3 ns before the slicer's
* output crossing, and the input moves 1 mV a bit, so the figures hold to
* about 1 mV.
.tran 2p 69n 0 10p
.meas tran t_lo_up   when v(xpair_a.lo)=vdd/2 rise=1 from=5.6n to=21.5n
.meas tran t_lo_down when v(xpair_a.lo)=vdd/2 fall=1 from=21.6n to=37.5n
.meas tran t_hi_up   when v(xpair_a.hi)=vdd/2 rise=1 from=37.6n to=53.5n
.meas tran t_hi_down when v(xpair_a.hi)=vdd/2 fall=1 from=53.6n to=69n
.meas tran lo_up_mv   param='(thr_m - 8m + 1m*(t_lo_up - 0.3n - 5n)/1n - thr_m)*1e3'
.meas tran lo_down_mv param='(thr_m + 8m - 1m*(t_lo_down - 0.3n - 21n)/1n - thr_m)*1e3'
.meas tran hi_up_mv   param='(thr_p - 8m + 1m*(t_hi_up - 0.3n - 37.1n)/1n - thr_p)*1e3'
.meas tran hi_down_mv param='(thr_p + 8m - 1m*(t_hi_down - 0.3n - 53n)/1n - thr_p)*1e3'
.end
