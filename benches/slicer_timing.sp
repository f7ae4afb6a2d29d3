meander-eye slicer_pair: clock to decision timing
* ============================================================================
* slicer_timing.sp  clock to dec delay with 10 mV input
* ============================================================================

* ---------------------------------------------------------------- settings
* vcm is the CTLE output common mode at tt.
.param vcm    = {vdd - 0.34}
.param swing  = 10m
.param period = 1n
.param edge   = 30p

* ---------------------------------------------------------------- supplies
* Pair a runs from vdd_pair, so power_uw is its own.
vdd      vdd      0 {vdd}
vdd_pair vdd_pair 0 {vdd}

* ---------------------------------------------------------------- clock
* A 30 ps pulse through two inverters, the last one sized like the output
* stage of cml2cmos.
.subckt slicer_timing_inv a y vdd vss params: wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends slicer_timing_inv

vclock clock_src 0 pulse(0 {vdd} {period - 0.08n} {edge} {edge} {period/2 - edge} {period})
xclock_a1 clock_src clock_a_b vdd 0 slicer_timing_inv wn=1.5 wp=3.5
xclock_a2 clock_a_b clk_a     vdd 0 slicer_timing_inv wn=4 wp=10
xclock_b1 clock_src clock_b_b vdd 0 slicer_timing_inv wn=1.5 wp=3.5
xclock_b2 clock_b_b clk_b     vdd 0 slicer_timing_inv wn=4 wp=10
xwire_clk_a clk_a 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xwire_clk_b clk_b 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ---------------------------------------------------------------- input
* +-10 mV, changing sign at each falling clock edge, behind the CTLE's 400 ohm
vsig_p sig_p 0 pulse({vcm - swing/2} {vcm + swing/2} {period/2} 50p 50p {period - 50p} {2*period})
vsig_n sig_n 0 pulse({vcm + swing/2} {vcm - swing/2} {period/2} 50p 50p {period - 50p} {2*period})
rsource_p sig_p vin_p 400
rsource_n sig_n vin_n 400
xwire_vin_p vin_p 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwire_vin_n vin_n 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* ---------------------------------------------------------------- bias
xbias ibias_ctle ibias_pi0 ibias_pi1 ibias_dac_a ibias_dac_b ibias_dac2 ibias_dac3 vdd 0 bias_gen
xdiode_ctle ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_pi0  ibias_pi0  ibias_pi0  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_pi1  ibias_pi1  ibias_pi1  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_dac2 ibias_dac2 ibias_dac2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_dac3 ibias_dac3 ibias_dac3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------- pairs
* Pair a decides the input on its +h1 slicer (sel high, codes 32 and 31). Its
* dec steers pair b, whose slicers are pinned to 0 and 1 by codes 63 and 0, so
* pair b's mux output follows its sel.
vhigh high 0 {vdd}
xpair_a vin_p vin_n clk_a high 0 0
+ 0 0 0 0 0 high high high high high high 0
+ ibias_dac_a dec_a vdd_pair 0 slicer_pair
xpair_b vin_p vin_n clk_b dec_a 0 0
+ high high high high high high 0 0 0 0 0 0
+ ibias_dac_b dec_b vdd 0 slicer_pair

* ---------------------------------------------------------------- loads
* dec: route, the other pair's sel and a deserialiser input
xwire_dec_a dec_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xwire_dec_b dec_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xdeser_a dec_a deser_a vdd 0 slicer_timing_inv wn=0.84 wp=1.68
xdeser_b dec_b deser_b vdd 0 slicer_timing_inv wn=0.84 wp=1.68
xother_b dec_b other_b vdd 0 slicer_timing_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- figures
* The +h1 slicer of pair a sits at code 32 (about +1 mV at tt), so rise 5 decides
* +10 mV with about 9 mV of overdrive and rise 6 decides -10 mV with about
* 11 mV. The setup figures run from the mux output to the falling edge of
* clk_latch, the pair's delayed clock that closes the decision latch.
.tran 2p 8n
.meas tran t_clk_p    when v(clk_a)=vdd/2 rise=5
.meas tran t_clk_n    when v(clk_a)=vdd/2 rise=6
.meas tran t_close_p  when v(xpair_a.clk_latch)=vdd/2 fall=5
.meas tran t_close_n  when v(xpair_a.clk_latch)=vdd/2 fall=6
.meas tran t_hi_rise  when v(xpair_a.hi)=vdd/2 rise=1 from=4.5n to=5.9n
.meas tran t_hi_fall  when v(xpair_a.hi)=vdd/2 fall=1 from=5.5n to=6.9n
.meas tran t_mux_rise when v(xpair_a.mux)=vdd/2 rise=1 from=4.5n to=5.9n
.meas tran t_mux_fall when v(xpair_a.mux)=vdd/2 fall=1 from=5.5n to=6.9n
.meas tran t_dec_rise when v(dec_a)=vdd/2 rise=1 from=4.5n to=5.9n
.meas tran t_dec_fall when v(dec_a)=vdd/2 fall=1 from=5.5n to=6.9n
.meas tran t_sel_rise when v(xpair_b.mux)=vdd/2 fall=1 from=4.5n to=5.9n
.meas tran t_sel_fall when v(xpair_b.mux)=vdd/2 rise=1 from=5.5n to=6.9n
.meas tran i_pair avg i(vdd_pair) from=3.5n to=7.5n

.meas tran slicer_rise_ps      param='(t_hi_rise - t_clk_p) * 1e12'
.meas tran slicer_fall_ps      param='(t_hi_fall - t_clk_n) * 1e12'
.meas tran mux_rise_ps         param='(t_mux_rise - t_hi_rise) * 1e12'
.meas tran mux_fall_ps         param='(t_mux_fall - t_hi_fall) * 1e12'
.meas tran setup_rise_ps       param='(t_close_p - t_mux_rise) * 1e12'
.meas tran setup_fall_ps       param='(t_close_n - t_mux_fall) * 1e12'
.meas tran clk_to_dec_rise_ps  param='(t_dec_rise - t_clk_p) * 1e12'
.meas tran clk_to_dec_fall_ps  param='(t_dec_fall - t_clk_n) * 1e12'
.meas tran sel_to_mux_rise_ps  param='(t_sel_rise - t_dec_rise) * 1e12'
.meas tran sel_to_mux_fall_ps  param='(t_sel_fall - t_dec_fall) * 1e12'
.meas tran power_uw            param='-i_pair * vdd * 1e6'
.end
