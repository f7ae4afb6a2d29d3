* ctle testbench
* ============================================================================
* ctle.sp  CTLE boost, output offset and front-end power
* ============================================================================

* ---------------------------------------------------------------- supplies
* The slicer pairs run from a supply of their own, so that power_mw holds
* rx_term, ctle and bias_gen alone.
vdd      vdd       0 {vdd}
vdd_load vdd_load  0 {vdd}
vcal     cal_short 0 {vdd}

* ---------------------------------------------------------------- mismatch flag
* high in the kit's mismatch samples, which skip the start-up transient
vmismatch mismatch_flag 0 {MC_MM_SWITCH}

* ---------------------------------------------------------------- transmitter
vtx_cm txcm 0 1.08
vtx_p  txp  txcm dc 0 ac 0.5
vtx_n  txcm txn  dc 0 ac 0.5
rtx_p  txp  pad_p 50
rtx_n  txn  pad_n 50

* ---------------------------------------------------------------- front end
xterm pad_p pad_n inp inn vcm vdd 0 rx_term
xctle inp inn vcm cal_short ibias_ctle vin_p vin_n vdd 0 ctle
xbias ibias_ctle ibias_pi_data ibias_pi_edge ibias_dac_data_even ibias_dac_data_odd
+ ibias_dac_edge_even ibias_dac_edge_odd vdd 0 bias_gen

* ---------------------------------------------------------------- slicer pairs
* clk low, +h1 slicers at code 32 and -h1 slicers at code 31
xpair_data_even vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load 0
+ ibias_dac_data_even dec_data_even vdd_load 0 slicer_pair
xpair_data_odd vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load 0
+ ibias_dac_data_odd dec_data_odd vdd_load 0 slicer_pair
xpair_edge_even vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load 0
+ ibias_dac_edge_even dec_edge_even vdd_load 0 slicer_pair
xpair_edge_odd vin_p vin_n 0 0 0 0 0 0 0 0 0 vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load 0
+ ibias_dac_edge_odd dec_edge_odd vdd_load 0 slicer_pair

* ---------------------------------------------------------------- mixer bias stand-ins
xpi_data ibias_pi_data ibias_pi_data 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ diode as in the CTLE
xpi_edge ibias_pi_edge ibias_pi_edge 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ diode as in the CTLE

* ---------------------------------------------------------------- start-up copy
* A second bias_gen on a supply that ramps from 0 V to vdd in 1 us, with the
* consumers' diodes, shows that the reference leaves its zero-current state.
vdd_ramp vdd_ramp 0 pwl 0 0 1u {vdd}
xbias_ramp ramp_ctle ramp_pi0 ramp_pi1 ramp_dac0 ramp_dac1 ramp_dac2 ramp_dac3 vdd_ramp 0 bias_gen
xramp_ctle ramp_ctle ramp_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ diode as in the CTLE
xramp_pi0  ramp_pi0  ramp_pi0  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ diode as in the CTLE
xramp_pi1  ramp_pi1  ramp_pi1  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ diode as in the CTLE
xramp_dac0 ramp_dac0 ramp_dac0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ diode as in the CTLE
xramp_dac1 ramp_dac1 ramp_dac1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ diode as in the CTLE
xramp_dac2 ramp_dac2 ramp_dac2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ diode as in the CTLE
xramp_dac3 ramp_dac3 ramp_dac3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ diode as in the CTLE

* ---------------------------------------------------------------- wire loads as in rx_lane
xwire_inp                 inp                 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xwire_inn                 inn                 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xwire_vin_p               vin_p               0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwire_vin_n               vin_n               0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwire_ibias_ctle          ibias_ctle          0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xwire_ibias_pi_data       ibias_pi_data       0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ibias_pi_edge       ibias_pi_edge       0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ibias_dac_data_even ibias_dac_data_even 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ibias_dac_data_odd  ibias_dac_data_odd  0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ibias_dac_edge_even ibias_dac_edge_even 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwire_ibias_dac_edge_odd  ibias_dac_edge_odd  0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

.control

* ---------------------------------------------------------------- offset, inputs tied to vcm
op
let output_offset_mv = 1000*(v(vin_p)-v(vin_n))
print output_offset_mv
let mismatch_run = v(mismatch_flag)
set mismatch_value = "$&mismatch_run"

* ---------------------------------------------------------------- operating point
* switch_rc_ps is R_on of one series gate times the gate capacitance of its
* input device. The kit reports a resistor's value before its temperature
* coefficient, so R_S takes the factor that the load resistor's body shows.
alter vcal dc=0
op
let power_mw     = -1000*v(vdd)*i(vdd)
let ibias_ua     = 1e6*@m.xctle.xtail_ref.msky130_fd_pr__nfet_01v8[id]
let switch_ron   = 1/(@m.xctle.xsw_p_p.msky130_fd_pr__pfet_01v8_lvt[gds]+@m.xctle.xsw_n_p.msky130_fd_pr__nfet_01v8_lvt[gds])
let switch_rc_ps = 1e12*switch_ron*@m.xctle.xin_p.msky130_fd_pr__nfet_01v8_lvt[cgg]
let load_i       = @r.xctle.xload_p.rbody[i]
let load_r       = (v(vdd)-v(vin_p))/load_i
let body_temp    = (v(xctle.xload_p.rb)-v(vin_p))/(load_i*@r.xctle.xload_p.rbody[resistance])
let degen_r      = @r.xctle.xdegen_r.rhead[resistance]+body_temp*@r.xctle.xdegen_r.rbody[resistance]
let zero_mhz     = 1e-6/(2*pi*degen_r*@c.xctle.xdegen_c.c1[capacitance])
let gm_rl        = @m.xctle.xin_p.msky130_fd_pr__nfet_01v8_lvt[gm]*load_r
let out_cm_v     = (v(vin_p)+v(vin_n))/2
print power_mw ibias_ua gm_rl switch_rc_ps zero_mhz out_cm_v

* ---------------------------------------------------------------- response
* vdb is not parsed under hsa, so the gain is taken in dB from a vector.
* 1 kHz and 1 GHz are points of the sweep, and against 100 points a decade
* 25 moved the boost by 0.003 dB and the peak by 0.001 dB at tt.
ac dec 25 1e3 20e9
let gain    = (v(vin_p)-v(vin_n))/(v(inp)-v(inn))
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=1e3
meas ac gain_1g_db find gain_db at=1e9
meas ac peak_db    max  gain_db
let boost_db = gain_1g_db-dc_gain_db
print boost_db

* ---------------------------------------------------------------- start-up
if $mismatch_value < 0.5
  save @m.xramp_ctle.msky130_fd_pr__nfet_01v8[id]
  tran 40n 4u
  let ramp_ua = 1e6*@m.xramp_ctle.msky130_fd_pr__nfet_01v8[id]
  meas tran startup_ua find ramp_ua at=4u
  let startup_level = 0.9*startup_ua
  meas tran startup_s when ramp_ua=$&startup_level cross=1
  let startup_us = 1e6*startup_s
  print startup_us
end

* CPU of this run
shell sh $ROOT/benches/lib/deck_cpu.sh /proc/$$/stat
.endc

.end
