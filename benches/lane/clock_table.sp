meander-eye lane: clock network code-to-time run
* ============================================================================
* clock_table.sp  clock network stepped through every second code
* ============================================================================
.include header.spice
.include cells.spice
.include rx_clock.sp
.include clock_source.sp
.include clock_schedule.sp
.include logic_load.sp

* ---------------------------------------------------------------------------
* supply and bench clocks
* ---------------------------------------------------------------------------
* The supply node must not be named vdd. ngspice reads a node at the 100th
* place of an instance or later as the parameter of the same name.
vsupply supply 0 {vdd}
xclock ck_ip ck_in ck_qp ck_qn clock_source

* ---------------------------------------------------------------------------
* controls and divider reset, each through an inverter as from a register
* ---------------------------------------------------------------------------
.subckt clock_driver a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends clock_driver

xdrive_cell_data_0   cell_data_0_b   cell_data_0   supply 0 clock_driver
xdrive_cell_data_1   cell_data_1_b   cell_data_1   supply 0 clock_driver
xdrive_cell_data_2   cell_data_2_b   cell_data_2   supply 0 clock_driver
xdrive_cell_data_3   cell_data_3_b   cell_data_3   supply 0 clock_driver
xdrive_cell_data_4   cell_data_4_b   cell_data_4   supply 0 clock_driver
xdrive_cell_data_5   cell_data_5_b   cell_data_5   supply 0 clock_driver
xdrive_cell_data_6   cell_data_6_b   cell_data_6   supply 0 clock_driver
xdrive_cell_data_7   cell_data_7_b   cell_data_7   supply 0 clock_driver
xdrive_cell_data_8   cell_data_8_b   cell_data_8   supply 0 clock_driver
xdrive_cell_data_9   cell_data_9_b   cell_data_9   supply 0 clock_driver
xdrive_cell_data_10  cell_data_10_b  cell_data_10  supply 0 clock_driver
xdrive_cell_data_11  cell_data_11_b  cell_data_11  supply 0 clock_driver
xdrive_cell_data_12  cell_data_12_b  cell_data_12  supply 0 clock_driver
xdrive_cell_data_13  cell_data_13_b  cell_data_13  supply 0 clock_driver
xdrive_cell_data_14  cell_data_14_b  cell_data_14  supply 0 clock_driver
xdrive_cell_data_15  cell_data_15_b  cell_data_15  supply 0 clock_driver
xdrive_sign_i_data   sign_i_data_b   sign_i_data   supply 0 clock_driver
xdrive_sign_q_data   sign_q_data_b   sign_q_data   supply 0 clock_driver
xdrive_cell_edge_0   cell_edge_0_b   cell_edge_0   supply 0 clock_driver
xdrive_cell_edge_1   cell_edge_1_b   cell_edge_1   supply 0 clock_driver
xdrive_cell_edge_2   cell_edge_2_b   cell_edge_2   supply 0 clock_driver
xdrive_cell_edge_3   cell_edge_3_b   cell_edge_3   supply 0 clock_driver
xdrive_cell_edge_4   cell_edge_4_b   cell_edge_4   supply 0 clock_driver
xdrive_cell_edge_5   cell_edge_5_b   cell_edge_5   supply 0 clock_driver
xdrive_cell_edge_6   cell_edge_6_b   cell_edge_6   supply 0 clock_driver
xdrive_cell_edge_7   cell_edge_7_b   cell_edge_7   supply 0 clock_driver
xdrive_cell_edge_8   cell_edge_8_b   cell_edge_8   supply 0 clock_driver
xdrive_cell_edge_9   cell_edge_9_b   cell_edge_9   supply 0 clock_driver
xdrive_cell_edge_10  cell_edge_10_b  cell_edge_10  supply 0 clock_driver
xdrive_cell_edge_11  cell_edge_11_b  cell_edge_11  supply 0 clock_driver
xdrive_cell_edge_12  cell_edge_12_b  cell_edge_12  supply 0 clock_driver
xdrive_cell_edge_13  cell_edge_13_b  cell_edge_13  supply 0 clock_driver
xdrive_cell_edge_14  cell_edge_14_b  cell_edge_14  supply 0 clock_driver
xdrive_cell_edge_15  cell_edge_15_b  cell_edge_15  supply 0 clock_driver
xdrive_sign_i_edge   sign_i_edge_b   sign_i_edge   supply 0 clock_driver
xdrive_sign_q_edge   sign_q_edge_b   sign_q_edge   supply 0 clock_driver

* The divider starts counting on the first clk0 edge after the release.
vreset rst_div_b 0 pwl(0 0 2n 0 2.03n {vdd})
xdrive_rst_div rst_div_b rst_div supply 0 clock_driver

* ---------------------------------------------------------------------------
* clock network with its loads, slicer thresholds at code 32
* ---------------------------------------------------------------------------
* rx_clock is rx_lane with the termination dropped and the CTLE replaced by
* this stand-in (rx_clock.awk). The slicer inputs rest near the CTLE's idle
* output behind about 400 ohm, vin_n 34 mV low at 1.8 V so that every slicer
* decides firmly, and the CTLE's bias line keeps its current.
.subckt ctle_stand_in inp inn vcm cal_short ibias outp outn vdd vss
rhold_p_high vdd  outp 500
rhold_p_low  outp vss  2000
rhold_n_high vdd  outn 560
rhold_n_low  outn vss  2000
xload_ibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
rfloat_p inp vss 1meg
rfloat_n inn vss 1meg
rfloat_vcm vcm vss 1meg
.ends ctle_stand_in

xlane 0 0 ck_ip ck_in ck_qp ck_qn rst_div 0 0 0
+ cell_data_0 cell_data_1 cell_data_2 cell_data_3 cell_data_4 cell_data_5 cell_data_6 cell_data_7
+ cell_data_8 cell_data_9 cell_data_10 cell_data_11 cell_data_12 cell_data_13 cell_data_14 cell_data_15
+ sign_i_data sign_q_data
+ cell_edge_0 cell_edge_1 cell_edge_2 cell_edge_3 cell_edge_4 cell_edge_5 cell_edge_6 cell_edge_7
+ cell_edge_8 cell_edge_9 cell_edge_10 cell_edge_11 cell_edge_12 cell_edge_13 cell_edge_14 cell_edge_15
+ sign_i_edge sign_q_edge
+ 0 0 0 0 0 supply
+ 0 0 0 0 0 supply
+ 0 0 0 0 0 supply
+ 0 0 0 0 0 supply
+ 0 0 0 0 0 supply
+ 0 0 0 0 0 supply
+ 0 0 0 0 0 supply
+ 0 0 0 0 0 supply
+ q_data_even_0 q_data_even_1 q_data_even_2 q_data_even_3
+ q_data_odd_0 q_data_odd_1 q_data_odd_2 q_data_odd_3
+ q_edge_even_0 q_edge_even_1 q_edge_even_2 q_edge_even_3
+ q_edge_odd_0 q_edge_odd_1 q_edge_odd_2 q_edge_odd_3
+ clk250 supply 0 rx_clock

* logic inputs as in the lane
xload_clk250 clk250 supply 0 logic_clk_load
xload_q_data_even_0 q_data_even_0 supply 0 logic_d_load
xload_q_data_even_1 q_data_even_1 supply 0 logic_d_load
xload_q_data_even_2 q_data_even_2 supply 0 logic_d_load
xload_q_data_even_3 q_data_even_3 supply 0 logic_d_load
xload_q_data_odd_0  q_data_odd_0  supply 0 logic_d_load
xload_q_data_odd_1  q_data_odd_1  supply 0 logic_d_load
xload_q_data_odd_2  q_data_odd_2  supply 0 logic_d_load
xload_q_data_odd_3  q_data_odd_3  supply 0 logic_d_load
xload_q_edge_even_0 q_edge_even_0 supply 0 logic_d_load
xload_q_edge_even_1 q_edge_even_1 supply 0 logic_d_load
xload_q_edge_even_2 q_edge_even_2 supply 0 logic_d_load
xload_q_edge_even_3 q_edge_even_3 supply 0 logic_d_load
xload_q_edge_odd_0  q_edge_odd_0  supply 0 logic_d_load
xload_q_edge_odd_1  q_edge_odd_1  supply 0 logic_d_load
xload_q_edge_odd_2  q_edge_odd_2  supply 0 logic_d_load
xload_q_edge_odd_3  q_edge_odd_3  supply 0 logic_d_load

* ---------------------------------------------------------------------------
* run
* ---------------------------------------------------------------------------
* The step may grow to 20 ps, as in the lane, so that the table and the lane
* place their crossings alike.
.save v(ck_ip) v(xlane.clk0) v(xlane.clk90) v(xlane.clk180) v(xlane.clk270)
.options method=gear klu
.tran 5p {schedule_stop} 0 20p

.control
run
set wr_singlescale
set wr_vecnames
let ck_ref = v(ck_ip)
let clk0 = v(xlane.clk0)
let clk90 = v(xlane.clk90)
let clk180 = v(xlane.clk180)
let clk270 = v(xlane.clk270)
wrdata clock.dat ck_ref clk0 clk90 clk180 clk270
.endc
.end
