clock_edges: both mixers held between quadrants into their clock buffers, edges counted over 80 ns
* ============================================================================
* clock_edges.sp  missing or extra buffer edges at held mid-quadrant codes
* ============================================================================

* ---------------------------------------------------------------- supplies
vdd     vdd     0 {vdd}
vdd_clk vdd_clk 0 {vdd}
vdd_ctl vdd_ctl 0 {vdd}

* ---------------------------------------------------------------- bench clocks and bias
.include $ROOT/benches/lib/clock_source.sp
xsource ck_ip ck_in ck_qp ck_qn clock_source
xwire_ck_ip ck_ip 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   $ 30 fF, route to two mixers as in the lane
xwire_ck_in ck_in 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ck_qp ck_qp 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ck_qn ck_qn 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

xbias ibias_ctle ibias_pi_data ibias_pi_edge dac0 dac1 dac2 dac3 vdd 0 bias_gen
xload_ctle ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac0 dac0       dac0       0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac1 dac1       dac1       0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac2 dac2       dac2       0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac3 dac3       dac3       0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwire_ibias_pi_data ibias_pi_data 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   $ 30 fF, bias route as in the lane
xwire_ibias_pi_edge ibias_pi_edge 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* ---------------------------------------------------------------- codes 8 and 24
* Halfway between the quadrants the mixer's swing is smallest. The controls
* come through inverters, as from a register of the logic.
.subckt clock_edges_driver a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends clock_edges_driver
xdrive_high 0       ctl_high vdd_ctl 0 clock_edges_driver
xdrive_low  vdd_ctl ctl_low  vdd_ctl 0 clock_edges_driver

xmix_data ck_ip ck_in ck_qp ck_qn ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ibias_pi_data
+ mix_data_p mix_data_n vdd 0 pi_mixer
xmix_edge ck_ip ck_in ck_qp ck_qn ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_low ibias_pi_edge
+ mix_edge_p mix_edge_n vdd 0 pi_mixer
xwire_mix_data_p mix_data_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ 10 fF, mixer to buffer
xwire_mix_data_n mix_data_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xwire_mix_edge_p mix_edge_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xwire_mix_edge_n mix_edge_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ---------------------------------------------------------------- buffers and loads
* divider reset, which also holds the buffers' duty-cycle loops, as in the lane
vreset reset_b 0 pwl(0 0 2n 0 2.03n {vdd})
xdrive_reset reset_b rst_div vdd_ctl 0 clock_edges_driver

xbuf_data mix_data_p mix_data_n ibias_pi_data rst_div clk0  clk180 clk0_deser  clk180_deser vdd_clk 0 cml2cmos
xbuf_edge mix_edge_p mix_edge_n ibias_pi_edge rst_div clk90 clk270 clk90_deser clk270_deser vdd_clk 0 cml2cmos

* Capacitors stand in for a slicer pair's clock pin with its route and for
* the deserialiser clock net, as in the clock buffer deck.
xload_clk0   clk0         0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4   $ 62 fF
xload_clk90  clk90        0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xload_clk180 clk180       0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xload_clk270 clk270       0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xload_d0     clk0_deser   0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8   $ 70 fF
xload_d90    clk90_deser  0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xload_d180   clk180_deser 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xload_d270   clk270_deser 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* ---------------------------------------------------------------- run
* Edges are counted here, not timed, so the step may grow to 20 ps. Against a
* 5 ps step every crossing moves by the same 1.2 to 1.6 ps, and the run takes
* 40% of the time.
.save v(vdd) v(clk0) v(clk90) v(clk180) v(clk270)
.tran 5p 101n 0 20p

.control
run

* Rising crossings of each slicer clock from 20.5 to 100.5 ns, where a clean
* 1 GHz clock gives exactly 80. Each crossing is interpolated between its two
* points, so an edge near a window end is not moved across it by the step.
let half_vdd = v(vdd)[0]/2
let points = length(time)
let t0 = time[0,points-2]
let t1 = time[1,points-1]
let expected = 80

let v0 = v(clk0)[0,points-2]
let v1 = v(clk0)[1,points-1]
let crossing = t0 + (half_vdd - v0)*(t1 - t0)/(v1 - v0 + (v1 eq v0))
let rises = (v0 le half_vdd) and (v1 gt half_vdd) and (crossing ge 20.5n) and (crossing lt 100.5n)
let clk0_rises = floor(mean(rises)*length(rises) + 0.5)

let v0 = v(clk90)[0,points-2]
let v1 = v(clk90)[1,points-1]
let crossing = t0 + (half_vdd - v0)*(t1 - t0)/(v1 - v0 + (v1 eq v0))
let rises = (v0 le half_vdd) and (v1 gt half_vdd) and (crossing ge 20.5n) and (crossing lt 100.5n)
let clk90_rises = floor(mean(rises)*length(rises) + 0.5)

let v0 = v(clk180)[0,points-2]
let v1 = v(clk180)[1,points-1]
let crossing = t0 + (half_vdd - v0)*(t1 - t0)/(v1 - v0 + (v1 eq v0))
let rises = (v0 le half_vdd) and (v1 gt half_vdd) and (crossing ge 20.5n) and (crossing lt 100.5n)
let clk180_rises = floor(mean(rises)*length(rises) + 0.5)

let v0 = v(clk270)[0,points-2]
let v1 = v(clk270)[1,points-1]
let crossing = t0 + (half_vdd - v0)*(t1 - t0)/(v1 - v0 + (v1 eq v0))
let rises = (v0 le half_vdd) and (v1 gt half_vdd) and (crossing ge 20.5n) and (crossing lt 100.5n)
let clk270_rises = floor(mean(rises)*length(rises) + 0.5)

let edge_errors = abs(clk0_rises - expected) + abs(clk90_rises - expected) + abs(clk180_rises - expected) + abs(clk270_rises - expected)
echo "clk0_rises = $&clk0_rises"
echo "clk90_rises = $&clk90_rises"
echo "clk180_rises = $&clk180_rises"
echo "clk270_rises = $&clk270_rises"
echo "edge_errors = $&edge_errors"
.endc

.end
