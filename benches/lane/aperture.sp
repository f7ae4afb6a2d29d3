meander-eye lane: slicer aperture delay run
* ============================================================================
* aperture.sp  input ramps stepped across the data clocks' edges
* ============================================================================
.include header.spice
.include cells.spice
.include rx_aperture.sp
.include clock_source.sp
.include aperture_input.sp

* ---------------------------------------------------------------------------
* supply and bench clocks
* ---------------------------------------------------------------------------
vsupply supply 0 {vdd}
xclock ck_ip ck_in ck_qp ck_qn clock_source

* ---------------------------------------------------------------------------
* controls, data mixer at code 0 and edge mixer at code 16
* ---------------------------------------------------------------------------
.subckt clock_driver a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends clock_driver

vsource_cell_data_0   cell_data_0_b   0 {vdd}
xdrive_cell_data_0   cell_data_0_b   cell_data_0   supply 0 clock_driver
vsource_cell_data_1   cell_data_1_b   0 {vdd}
xdrive_cell_data_1   cell_data_1_b   cell_data_1   supply 0 clock_driver
vsource_cell_data_2   cell_data_2_b   0 {vdd}
xdrive_cell_data_2   cell_data_2_b   cell_data_2   supply 0 clock_driver
vsource_cell_data_3   cell_data_3_b   0 {vdd}
xdrive_cell_data_3   cell_data_3_b   cell_data_3   supply 0 clock_driver
vsource_cell_data_4   cell_data_4_b   0 {vdd}
xdrive_cell_data_4   cell_data_4_b   cell_data_4   supply 0 clock_driver
vsource_cell_data_5   cell_data_5_b   0 {vdd}
xdrive_cell_data_5   cell_data_5_b   cell_data_5   supply 0 clock_driver
vsource_cell_data_6   cell_data_6_b   0 {vdd}
xdrive_cell_data_6   cell_data_6_b   cell_data_6   supply 0 clock_driver
vsource_cell_data_7   cell_data_7_b   0 {vdd}
xdrive_cell_data_7   cell_data_7_b   cell_data_7   supply 0 clock_driver
vsource_cell_data_8   cell_data_8_b   0 {vdd}
xdrive_cell_data_8   cell_data_8_b   cell_data_8   supply 0 clock_driver
vsource_cell_data_9   cell_data_9_b   0 {vdd}
xdrive_cell_data_9   cell_data_9_b   cell_data_9   supply 0 clock_driver
vsource_cell_data_10  cell_data_10_b  0 {vdd}
xdrive_cell_data_10  cell_data_10_b  cell_data_10  supply 0 clock_driver
vsource_cell_data_11  cell_data_11_b  0 {vdd}
xdrive_cell_data_11  cell_data_11_b  cell_data_11  supply 0 clock_driver
vsource_cell_data_12  cell_data_12_b  0 {vdd}
xdrive_cell_data_12  cell_data_12_b  cell_data_12  supply 0 clock_driver
vsource_cell_data_13  cell_data_13_b  0 {vdd}
xdrive_cell_data_13  cell_data_13_b  cell_data_13  supply 0 clock_driver
vsource_cell_data_14  cell_data_14_b  0 {vdd}
xdrive_cell_data_14  cell_data_14_b  cell_data_14  supply 0 clock_driver
vsource_cell_data_15  cell_data_15_b  0 {vdd}
xdrive_cell_data_15  cell_data_15_b  cell_data_15  supply 0 clock_driver
vsource_sign_i_data   sign_i_data_b   0 {vdd}
xdrive_sign_i_data   sign_i_data_b   sign_i_data   supply 0 clock_driver
vsource_sign_q_data   sign_q_data_b   0 {vdd}
xdrive_sign_q_data   sign_q_data_b   sign_q_data   supply 0 clock_driver
vsource_cell_edge_0   cell_edge_0_b   0 0
xdrive_cell_edge_0   cell_edge_0_b   cell_edge_0   supply 0 clock_driver
vsource_cell_edge_1   cell_edge_1_b   0 0
xdrive_cell_edge_1   cell_edge_1_b   cell_edge_1   supply 0 clock_driver
vsource_cell_edge_2   cell_edge_2_b   0 0
xdrive_cell_edge_2   cell_edge_2_b   cell_edge_2   supply 0 clock_driver
vsource_cell_edge_3   cell_edge_3_b   0 0
xdrive_cell_edge_3   cell_edge_3_b   cell_edge_3   supply 0 clock_driver
vsource_cell_edge_4   cell_edge_4_b   0 0
xdrive_cell_edge_4   cell_edge_4_b   cell_edge_4   supply 0 clock_driver
vsource_cell_edge_5   cell_edge_5_b   0 0
xdrive_cell_edge_5   cell_edge_5_b   cell_edge_5   supply 0 clock_driver
vsource_cell_edge_6   cell_edge_6_b   0 0
xdrive_cell_edge_6   cell_edge_6_b   cell_edge_6   supply 0 clock_driver
vsource_cell_edge_7   cell_edge_7_b   0 0
xdrive_cell_edge_7   cell_edge_7_b   cell_edge_7   supply 0 clock_driver
vsource_cell_edge_8   cell_edge_8_b   0 0
xdrive_cell_edge_8   cell_edge_8_b   cell_edge_8   supply 0 clock_driver
vsource_cell_edge_9   cell_edge_9_b   0 0
xdrive_cell_edge_9   cell_edge_9_b   cell_edge_9   supply 0 clock_driver
vsource_cell_edge_10  cell_edge_10_b  0 0
xdrive_cell_edge_10  cell_edge_10_b  cell_edge_10  supply 0 clock_driver
vsource_cell_edge_11  cell_edge_11_b  0 0
xdrive_cell_edge_11  cell_edge_11_b  cell_edge_11  supply 0 clock_driver
vsource_cell_edge_12  cell_edge_12_b  0 0
xdrive_cell_edge_12  cell_edge_12_b  cell_edge_12  supply 0 clock_driver
vsource_cell_edge_13  cell_edge_13_b  0 0
xdrive_cell_edge_13  cell_edge_13_b  cell_edge_13  supply 0 clock_driver
vsource_cell_edge_14  cell_edge_14_b  0 0
xdrive_cell_edge_14  cell_edge_14_b  cell_edge_14  supply 0 clock_driver
vsource_cell_edge_15  cell_edge_15_b  0 0
xdrive_cell_edge_15  cell_edge_15_b  cell_edge_15  supply 0 clock_driver
vsource_sign_i_edge   sign_i_edge_b   0 0
xdrive_sign_i_edge   sign_i_edge_b   sign_i_edge   supply 0 clock_driver
vsource_sign_q_edge   sign_q_edge_b   0 {vdd}
xdrive_sign_q_edge   sign_q_edge_b   sign_q_edge   supply 0 clock_driver

vreset rst_div_b 0 pwl(0 0 2n 0 2.03n {vdd})
xdrive_rst_div rst_div_b rst_div supply 0 clock_driver

* every mux takes its +h1 slicer, thresholds at code 32
vforce force_b 0 0
xdrive_force force_b force supply 0 clock_driver

* ---------------------------------------------------------------------------
* data clocks and slicers as in the lane
* ---------------------------------------------------------------------------
* rx_aperture is rx_lane with the termination dropped, the CTLE replaced by
* the ramp source of aperture_input.sp, and only the data mixer, its two
* buffers and the two data pairs kept with their wires (rx_clock.awk, as
* lane.sh calls it). The pairs and their clock pins are loaded as in the lane.
xlane 0 0 ck_ip ck_in ck_qp ck_qn rst_div 0 force force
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
+ clk250 supply 0 rx_aperture

* ---------------------------------------------------------------------------
* run
* ---------------------------------------------------------------------------
* The crossings are timed to about a picosecond, so the step is held to 5 ps.
.save v(xlane.vin_p) v(xlane.vin_n) v(xlane.clk0) v(xlane.clk180) v(xlane.dec_data_even) v(xlane.dec_data_odd)
.options method=gear klu
.tran 5p {aperture_stop} 0 5p

.control
run
set wr_singlescale
set wr_vecnames
let vin = v(xlane.vin_p) - v(xlane.vin_n)
let clk0 = v(xlane.clk0)
let clk180 = v(xlane.clk180)
let dec_even = v(xlane.dec_data_even)
let dec_odd = v(xlane.dec_data_odd)
wrdata aperture.dat vin clk0 clk180 dec_even dec_odd
.endc
.end
