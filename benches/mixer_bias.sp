mixer_bias: bias outputs into their loads, design deck
* ============================================================================
* mixer_bias.sp  mixer current and swing over the corners
* ============================================================================

* ---------------------------------------------------------------- bias and loads
vdd vdd 0 {vdd}
xbias ibias_ctle ibias_pi_data ibias_pi_edge dac0 dac1 dac2 dac3 vdd 0 bias_gen
xload_ctle ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac0 dac0       dac0       0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac1 dac1       dac1       0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac2 dac2       dac2       0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac3 dac3       dac3       0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* each mixer's reference device, with an ammeter
vsense_data ibias_pi_data ref_data 0
vsense_edge ibias_pi_edge ref_edge 0
xref_data ref_data ref_data 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_edge ref_edge ref_edge 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* a copy of the mixer's output load resistor across vdd
vsense_load load_bottom 0 0
xload vdd load_bottom 0 sky130_fd_pr__res_high_po w=2 l=1

* ---------------------------------------------------------------- run
* The start-up and the replica loop settle within 1 us from the supply's
* step at time zero.
.tran 10p 2u

.control
run
meas tran mixer_ref_ua find i(vsense_data) at=1.9u
meas tran load_current find i(vsense_load) at=1.9u
meas tran ctle_gate find v(ibias_ctle) at=1.9u
let load_ohm = v(vdd)[0]/load_current
let mixer_ref_ua = 1e6*mixer_ref_ua
let swing_factor_mv = 1e3*mixer_ref_ua*1e-6*load_ohm
echo "mixer_ref_ua = $&mixer_ref_ua"
echo "load_ohm = $&load_ohm"
echo "swing_factor_mv = $&swing_factor_mv"
.endc

.end
