meander-eye equalisation study: front end di-bit run
* ============================================================================
* frontend.sp  PRBS7 through the channel into one CTLE split
* ============================================================================
* As the lane's front-end run, but the transmitter is an inline PWL, so every
* edge is a breakpoint and the step can grow between edges.
.include header.spice
.include cells.spice
.include channel.sp
.include tx_inline.sp
.include stimulus.spice

* ---------------------------------------------------------------------------
* supply and stimulus
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
rtx_p tx_source_p tx_p 50
rtx_n tx_source_n tx_n 50
xchannel tx_p tx_n pad_p pad_n channel

* ---------------------------------------------------------------------------
* front end
* ---------------------------------------------------------------------------
xterm pad_p pad_n inp inn vcm vdd 0 rx_term
xctle inp inn vcm 0 ibias_ctle vin_p vin_n vdd 0 ctle
xbias ibias_ctle ibias_pi_data ibias_pi_edge ibias_dac_data_even ibias_dac_data_odd
+ ibias_dac_edge_even ibias_dac_edge_odd vdd 0 bias_gen

* mixer bias inputs
xload_pi_data ibias_pi_data ibias_pi_data 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode as at a mixer's bias port
xload_pi_edge ibias_pi_edge ibias_pi_edge 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode as at a mixer's bias port

* slicer pairs at code 32, clocks low
xpair_data_even vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_data_even dec_data_even vdd 0 slicer_pair
xpair_data_odd  vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_data_odd  dec_data_odd  vdd 0 slicer_pair
xpair_edge_even vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_edge_even dec_edge_even vdd 0 slicer_pair
xpair_edge_odd  vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_edge_odd  dec_edge_odd  vdd 0 slicer_pair

* wire loads as in the lane
xwire_inp   inp   0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um of route
xwire_inn   inn   0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um of route
xwire_vin_p vin_p 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, about 250 um spine past four pairs
xwire_vin_n vin_n 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, about 250 um spine past four pairs

* ---------------------------------------------------------------------------
* run
* ---------------------------------------------------------------------------
* The AC sweep gives the CTLE's boost in this loading. The transmitter's PWL
* sources carry the AC drive, and the transient needs no small step, since
* every PWL corner is a breakpoint.
.save v(vin_p) v(vin_n) v(inp) v(inn)
.options method=gear klu
.tran 5p {frontend_stop} 0 20p

.control
ac dec 20 1e3 2e9
let gain_db = db((v(vin_p)-v(vin_n))/(v(inp)-v(inn)))
meas ac dc_gain_db find gain_db at=1e3
meas ac gain_1g_db find gain_db at=1e9
let boost_db = gain_1g_db-dc_gain_db
print boost_db
run
set wr_singlescale
set wr_vecnames
let vin = v(vin_p) - v(vin_n)
wrdata frontend.dat vin
.endc
.end
