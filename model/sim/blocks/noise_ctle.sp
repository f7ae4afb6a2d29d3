meander-eye model: CTLE output noise at the slicer inputs
* ============================================================================
* noise_ctle.sp  front end .noise run for the model's noise figure
* ============================================================================
* The pads see the bench transmitter's 50 ohm on each side and no channel,
* and the front end carries its four slicer pairs in precharge as in the
* front-end run.
.include header.spice
.include cells.spice

* ---------------------------------------------------------------------------
* supply and source
* ---------------------------------------------------------------------------
.param vcm_tx = 1.08
vsupply vdd 0 {vdd}
vsource_p src_p 0 dc {vcm_tx} ac 0.5
vsource_n src_n 0 dc {vcm_tx}
rsource_p src_p pad_p 50
rsource_n src_n pad_n 50

* ---------------------------------------------------------------------------
* front end
* ---------------------------------------------------------------------------
xterm pad_p pad_n inp inn vcm vdd 0 rx_term
xctle inp inn vcm 0 ibias_ctle vin_p vin_n vdd 0 ctle
xbias ibias_ctle ibias_pi_data ibias_pi_edge ibias_dac_data_even ibias_dac_data_odd
+ ibias_dac_edge_even ibias_dac_edge_odd vdd 0 bias_gen
xload_pi_data ibias_pi_data ibias_pi_data 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode as at a mixer's bias port
xload_pi_edge ibias_pi_edge ibias_pi_edge 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode as at a mixer's bias port

xpair_data_even vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_data_even dec_data_even vdd 0 slicer_pair
xpair_data_odd  vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_data_odd  dec_data_odd  vdd 0 slicer_pair
xpair_edge_even vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_edge_even dec_edge_even vdd 0 slicer_pair
xpair_edge_odd  vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_edge_odd  dec_edge_odd  vdd 0 slicer_pair

xwire_inp   inp   0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um of route
xwire_inn   inn   0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um of route
xwire_vin_p vin_p 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, about 250 um spine past four pairs
xwire_vin_n vin_n 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, about 250 um spine past four pairs

* ---------------------------------------------------------------------------
* run
* ---------------------------------------------------------------------------
* KLU is left off because it breaks .noise.
.control
op
let vcm_out = (v(vin_p) + v(vin_n)) / 2
let offset_out = 1000 * (v(vin_p) - v(vin_n))
echo "ctle_output_cm_v = $&vcm_out"
echo "ctle_output_offset_mv = $&offset_out"
noise v(vin_p,vin_n) vsource_p dec 20 1meg 20g
* onoise_total is already the rms over the band, in V
setplot noise2
let noise_ctle_mv = 1000 * onoise_total
echo "noise_ctle_mv = $&noise_ctle_mv"
.endc
.end
