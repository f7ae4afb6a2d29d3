clocks: both mixers and clock buffers with the lane's clock loads
* ============================================================================
* clocks.sp  half-period and duty error at the slicer clock pins
* ============================================================================

* ---------------------------------------------------------------- supplies
* The clock buffers have a supply of their own, so that their power is read
* apart from the mixers and the loads.
vdd      vdd      0 {vdd}
vdd_clk  vdd_clk  0 {vdd}
vdd_ctl  vdd_ctl  0 {vdd}
vdd_load vdd_load 0 {vdd}

* ---------------------------------------------------------------- bench clocks
.include $ROOT/benches/lib/clock_source.sp
xsource ck_ip ck_in ck_qp ck_qn clock_source
xwire_ck_ip ck_ip 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   $ 30 fF, route to two mixers as in the lane
xwire_ck_in ck_in 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ck_qp ck_qp 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ck_qn ck_qn 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* ---------------------------------------------------------------- bias
xbias ibias_ctle ibias_pi_data ibias_pi_edge ibias_dac_data_even ibias_dac_data_odd
+ ibias_dac_edge_even ibias_dac_edge_odd vdd 0 bias_gen
xload_ctle ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ diode in place of the CTLE
xwire_ibias_pi_data ibias_pi_data 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7                      $ 30 fF, bias route as in the lane
xwire_ibias_pi_edge ibias_pi_edge 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* ---------------------------------------------------------------- controls
* The data mixer holds code 8 and the edge mixer code 24. Every control pin
* is driven by an inverter, as from a register of the logic.
.subckt clocks_driver a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends clocks_driver

xdrive_data_0  0       data_0  vdd_ctl 0 clocks_driver
xdrive_data_1  0       data_1  vdd_ctl 0 clocks_driver
xdrive_data_2  0       data_2  vdd_ctl 0 clocks_driver
xdrive_data_3  0       data_3  vdd_ctl 0 clocks_driver
xdrive_data_4  0       data_4  vdd_ctl 0 clocks_driver
xdrive_data_5  0       data_5  vdd_ctl 0 clocks_driver
xdrive_data_6  0       data_6  vdd_ctl 0 clocks_driver
xdrive_data_7  0       data_7  vdd_ctl 0 clocks_driver
xdrive_data_8  vdd_ctl data_8  vdd_ctl 0 clocks_driver
xdrive_data_9  vdd_ctl data_9  vdd_ctl 0 clocks_driver
xdrive_data_10 vdd_ctl data_10 vdd_ctl 0 clocks_driver
xdrive_data_11 vdd_ctl data_11 vdd_ctl 0 clocks_driver
xdrive_data_12 vdd_ctl data_12 vdd_ctl 0 clocks_driver
xdrive_data_13 vdd_ctl data_13 vdd_ctl 0 clocks_driver
xdrive_data_14 vdd_ctl data_14 vdd_ctl 0 clocks_driver
xdrive_data_15 vdd_ctl data_15 vdd_ctl 0 clocks_driver
xdrive_data_si vdd_ctl data_si vdd_ctl 0 clocks_driver
xdrive_data_sq vdd_ctl data_sq vdd_ctl 0 clocks_driver

xdrive_edge_0  vdd_ctl edge_0  vdd_ctl 0 clocks_driver
xdrive_edge_1  vdd_ctl edge_1  vdd_ctl 0 clocks_driver
xdrive_edge_2  vdd_ctl edge_2  vdd_ctl 0 clocks_driver
xdrive_edge_3  vdd_ctl edge_3  vdd_ctl 0 clocks_driver
xdrive_edge_4  vdd_ctl edge_4  vdd_ctl 0 clocks_driver
xdrive_edge_5  vdd_ctl edge_5  vdd_ctl 0 clocks_driver
xdrive_edge_6  vdd_ctl edge_6  vdd_ctl 0 clocks_driver
xdrive_edge_7  vdd_ctl edge_7  vdd_ctl 0 clocks_driver
xdrive_edge_8  0       edge_8  vdd_ctl 0 clocks_driver
xdrive_edge_9  0       edge_9  vdd_ctl 0 clocks_driver
xdrive_edge_10 0       edge_10 vdd_ctl 0 clocks_driver
xdrive_edge_11 0       edge_11 vdd_ctl 0 clocks_driver
xdrive_edge_12 0       edge_12 vdd_ctl 0 clocks_driver
xdrive_edge_13 0       edge_13 vdd_ctl 0 clocks_driver
xdrive_edge_14 0       edge_14 vdd_ctl 0 clocks_driver
xdrive_edge_15 0       edge_15 vdd_ctl 0 clocks_driver
xdrive_edge_si 0       edge_si vdd_ctl 0 clocks_driver
xdrive_edge_sq vdd_ctl edge_sq vdd_ctl 0 clocks_driver

* ---------------------------------------------------------------- mixers and buffers as in the lane
xmix_data ck_ip ck_in ck_qp ck_qn data_0 data_1 data_2 data_3 data_4 data_5 data_6 data_7
+ data_8 data_9 data_10 data_11 data_12 data_13 data_14 data_15 data_si data_sq ibias_pi_data
+ mix_data_p mix_data_n vdd 0 pi_mixer
xmix_edge ck_ip ck_in ck_qp ck_qn edge_0 edge_1 edge_2 edge_3 edge_4 edge_5 edge_6 edge_7
+ edge_8 edge_9 edge_10 edge_11 edge_12 edge_13 edge_14 edge_15 edge_si edge_sq ibias_pi_edge
+ mix_edge_p mix_edge_n vdd 0 pi_mixer
xwire_mix_data_p mix_data_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ 10 fF, mixer to buffer
xwire_mix_data_n mix_data_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xwire_mix_edge_p mix_edge_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xwire_mix_edge_n mix_edge_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

xbuf_data mix_data_p mix_data_n ibias_pi_data rst_div clk0  clk180 clk0_deser  clk180_deser vdd_clk 0 cml2cmos
xbuf_edge mix_edge_p mix_edge_n ibias_pi_edge rst_div clk90 clk270 clk90_deser clk270_deser vdd_clk 0 cml2cmos

* ---------------------------------------------------------------- slicer pairs
* Each pair decides a steady +10 mV with its slicers at codes 32 and 31, and
* each mux is steered as in the lane.
vslice_p slice_p 0 {vdd - 0.4 + 0.005}
vslice_n slice_n 0 {vdd - 0.4 - 0.005}
xpair_data_even slice_p slice_n clk0 dec_data_odd 0 0
+ 0 0 0 0 0 vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load 0
+ ibias_dac_data_even dec_data_even vdd_load 0 slicer_pair
xpair_data_odd slice_p slice_n clk180 dec_data_even 0 0
+ 0 0 0 0 0 vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load 0
+ ibias_dac_data_odd dec_data_odd vdd_load 0 slicer_pair
xpair_edge_even slice_p slice_n clk90 dec_data_even 0 0
+ 0 0 0 0 0 vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load 0
+ ibias_dac_edge_even dec_edge_even vdd_load 0 slicer_pair
xpair_edge_odd slice_p slice_n clk270 dec_data_odd 0 0
+ 0 0 0 0 0 vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load 0
+ ibias_dac_edge_odd dec_edge_odd vdd_load 0 slicer_pair

* ---------------------------------------------------------------- deserialisers and divider as in the lane
vreset reset_b 0 pwl(0 0 2n 0 2.03n {vdd})
xdrive_reset reset_b rst_div vdd_ctl 0 clocks_driver
xdes_data_even dec_data_even clk180_deser clk0_deser clk0_deser clk180_deser clk0_deser clk180_deser
+ clk500 clk250 q_data_even_0 q_data_even_1 q_data_even_2 q_data_even_3 vdd_load 0 deser_1to4
xdes_data_odd dec_data_odd clk0_deser clk180_deser vdd_load 0 clk0_deser clk180_deser
+ clk500 clk250 q_data_odd_0 q_data_odd_1 q_data_odd_2 q_data_odd_3 vdd_load 0 deser_1to4
xdes_edge_even dec_edge_even clk270_deser clk90_deser clk0_deser clk180_deser clk0_deser clk180_deser
+ clk500 clk250 q_edge_even_0 q_edge_even_1 q_edge_even_2 q_edge_even_3 vdd_load 0 deser_1to4
xdes_edge_odd dec_edge_odd clk90_deser clk270_deser vdd_load 0 clk0_deser clk180_deser
+ clk500 clk250 q_edge_odd_0 q_edge_odd_1 q_edge_odd_2 q_edge_odd_3 vdd_load 0 deser_1to4
xdiv clk180_deser rst_div clk500 clk250 vdd_load 0 clk_div

* ---------------------------------------------------------------- wire loads as in the lane
xwire_clk0   clk0   0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6                 $ 15 fF
xwire_clk90  clk90  0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xwire_clk180 clk180 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xwire_clk270 clk270 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xwire_clk0_deser   clk0_deser   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6     $ 45 fF
xwire_clk180_deser clk180_deser 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xwire_clk90_deser  clk90_deser  0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2     $ 57 fF
xwire_clk270_deser clk270_deser 0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xwire_dec_data_even dec_data_even 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ 20 fF
xwire_dec_data_odd  dec_data_odd  0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xwire_dec_edge_even dec_edge_even 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ 10 fF
xwire_dec_edge_odd  dec_edge_odd  0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xwire_clk500 clk500 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7                 $ 30 fF
xwire_clk250 clk250 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3                 $ 40 fF

* ---------------------------------------------------------------- run
* The divider reset holds the duty-cycle loops at zero correction until 2 ns.
* The step is held to 10 ps. At 20 ps the duty error of single clocks moved
* by up to 1.5 ps against 5 ps, while 10 ps kept every figure within 0.3 ps
* for about 7% more Newton iterations, because at 20 ps ngspice rejects one
* step in six.
.save v(vdd) v(ck_ip) v(clk0) v(clk90) v(clk180) v(clk270) i(vdd_clk)
.options method=gear klu
.tran 10p 12n

.control
run

* buffer power over the last six periods
meas tran buffer_current avg i(vdd_clk) from=6n to=12n
let buffer_power_mw = -1000*buffer_current*v(vdd)[0]/2
echo "buffer_power_mw = $&buffer_power_mw"

* waveforms for clocks_meas
let ck_ref  = v(ck_ip)
let clock0   = v(clk0)
let clock90  = v(clk90)
let clock180 = v(clk180)
let clock270 = v(clk270)
set wr_singlescale
set wr_vecnames
wrdata clocks.dat ck_ref clock0 clock90 clock180 clock270

* CPU of this run
shell sh $ROOT/benches/lib/deck_cpu.sh /proc/$$/stat
.endc

.end
