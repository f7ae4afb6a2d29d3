meander-eye lane: clock network code-to-time run
* ============================================================================
* clock_table.sp  both mixers stepped through the 64 codes
* ============================================================================
.include header.spice
.include cells.spice
.include rx_lane.sp
.include clock_source.sp
.include clock_schedule.sp

* ---------------------------------------------------------------------------
* supply and stimulus
* ---------------------------------------------------------------------------
* The supply node must not be named vdd. ngspice reads a node at the 100th
* place of an instance or later as the parameter of the same name.
vsupply supply 0 {vdd}
xclock ck_ip ck_in ck_qp ck_qn clock_source
vreset rst_div 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* idle transmitter at its common mode
vrest rest 0 1.08
rrest_p rest pad_p 50
rrest_n rest pad_n 50

* ---------------------------------------------------------------------------
* lane, slicer thresholds at code 32
* ---------------------------------------------------------------------------
xlane pad_p pad_n ck_ip ck_in ck_qp ck_qn rst_div 0 0 0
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
+ clk250 supply 0 rx_lane

* ---------------------------------------------------------------------------
* run
* ---------------------------------------------------------------------------
.save v(ck_ip) v(xlane.clk0) v(xlane.clk90) v(xlane.clk180) v(xlane.clk270)
.options method=gear klu
.tran 1p {schedule_stop} 0 10p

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
