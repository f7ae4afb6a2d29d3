meander-eye lane: CTLE and slicer noise run
* ============================================================================
* noise.sp  CTLE output noise and the slicer input pair's static replica
* ============================================================================
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------------------
* front end behind the transmitter's 50 ohm
* ---------------------------------------------------------------------------
* The channel is left out. Its loss resistance adds less noise than the
* transmitter's own 50 ohm, which is kept.
vtx_cm  tx_cm 0 1.08
vtx_in  tx_p tx_cm dc 0 ac 1
rtx_p   tx_p pad_p 50
rtx_n   tx_cm pad_n 50
xterm pad_p pad_n inp inn vcm vdd 0 rx_term
xctle inp inn vcm 0 ibias_ctle vin_p vin_n vdd 0 ctle
xbias ibias_ctle ibias_pi_data ibias_pi_edge ibias_dac_data_even ibias_dac_data_odd
+ ibias_dac_edge_even ibias_dac_edge_odd vdd 0 bias_gen
xload_pi_data ibias_pi_data ibias_pi_data 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pi_edge ibias_pi_edge ibias_pi_edge 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slicer pairs at code 32 with their clocks low, as in the front-end run
xpair_data_even vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_data_even dec_data_even vdd 0 slicer_pair
xpair_data_odd  vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_data_odd  dec_data_odd  vdd 0 slicer_pair
xpair_edge_even vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_edge_even dec_edge_even vdd 0 slicer_pair
xpair_edge_odd  vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd ibias_dac_edge_odd  dec_edge_odd  vdd 0 slicer_pair
xwire_inp   inp   0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF as in the lane
xwire_inn   inn   0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF as in the lane
xwire_vin_p vin_p 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF as in the lane
xwire_vin_n vin_n 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF as in the lane

* ---------------------------------------------------------------------------
* slicer input pair, static replica
* ---------------------------------------------------------------------------
* The StrongArm has no operating point with gain, so its input pair is held
* at the middle of integration instead: tail on, gates at the CTLE's idle
* output, drains held 0.25 V below vdd (half the drop that starts the latch),
* trim pair at the input common mode, where its servo holds the mean of the
* trim gates. The devices are those of slicer_pair_strongarm. Noiseless 1 ohm drain sensors turn the current into
* a voltage for .noise.
.param replica_cm  = {0.8*vdd}
.param replica_mid = {vdd - 0.25}
vrep_cm   rep_cm   0 {replica_cm}
vrep_in   rep_gp   rep_cm dc 0 ac 1
vrep_mid  rep_mid  0 {replica_mid}
rsense_p  rep_mid rep_dn 1 noisy=0
rsense_n  rep_mid rep_dp 1 noisy=0
xrep_tail   rep_tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep_in_p   rep_dn rep_gp   rep_tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_in_n   rep_dp rep_cm   rep_tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_trim_p rep_dn rep_cm   rep_tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_trim_n rep_dp rep_cm   rep_tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_neut_p rep_dn rep_cm   rep_dn   0 sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.3 ad=0.638 as=0.638 pd=5.02 ps=5.02
xrep_neut_n rep_dp rep_gp   rep_dp   0 sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.3 ad=0.638 as=0.638 pd=5.02 ps=5.02

* ---------------------------------------------------------------------------
* runs
* ---------------------------------------------------------------------------
* KLU breaks .noise, so the default solver is kept here. The densities are
* written out and integrated by noise_figures, which takes the slicer's band
* from the aperture run.
.control
set wr_singlescale
set wr_vecnames
op
let replica_current = -i(vrep_mid)
echo noise: replica current $&replica_current A

noise v(vin_p, vin_n) vtx_in dec 20 1meg 20g
setplot noise1
let ctle_out = onoise_spectrum
let ctle_in = inoise_spectrum
wrdata ctle_noise.dat ctle_out ctle_in

noise v(rep_dn, rep_dp) vrep_in dec 20 1meg 20g
setplot noise3
let slicer_in = inoise_spectrum
wrdata slicer_noise.dat slicer_in
.endc
.end
