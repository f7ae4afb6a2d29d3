meander-eye model: slicer input-referred noise on a static replica
* ============================================================================
* slicer_noise.sp  StrongARM input and trim pairs at their integration point
* ============================================================================
* The StrongARM has no operating point with gain, so its input pair, trim pair
* and tail are copied here with the clock high, the gates at the CTLE's
* output common mode and the trim levels of code 32, and the drains held at
* the middle of the integration. The drain currents' difference is read
* through two sense sources, and the input-referred noise is integrated up to
* 1/(2 T_int). replica.spice holds vcm_in from the CTLE run, and v_mid,
* v_trim_p, v_trim_n and t_int (as .csparam) from the aperture run.
.include header.spice
.include replica.spice

* ---------------------------------------------------------------------------
* supply and bias points
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vgate_p gate_p 0 dc {vcm_in} ac 1
vgate_n gate_n 0 dc {vcm_in}
vtrim_p trim_p 0 {v_trim_p}
vtrim_n trim_n 0 {v_trim_n}
vmid    mid    0 {v_mid}
vsense_n mid drain_n 0
vsense_p mid drain_p 0

* ---------------------------------------------------------------------------
* replica, sized as slicer_pair_strongarm
* ---------------------------------------------------------------------------
xtail tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_p drain_n gate_p tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_n drain_p gate_n tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrim_p drain_n trim_p tail 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_n drain_p trim_n tail 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current difference as a voltage, 1 V per A
hread_n read_n 0 vsense_n 1
hread_p read_p 0 vsense_p 1

* ---------------------------------------------------------------------------
* run
* ---------------------------------------------------------------------------
.control
op
let i_tail = i(vsense_n) + i(vsense_p)
let i_tail_ua = 1e6 * i_tail
echo "integration_current_ua = $&i_tail_ua"
let band = 1 / (2 * t_int)
let band_ghz = band / 1e9
echo "noise_band_ghz = $&band_ghz"
noise v(read_p,read_n) vgate_p dec 50 1k $&band
setplot noise2
* inoise_total is the rms over the band, in V
let noise_slicer_mv = 1000 * inoise_total
echo "noise_slicer_mv = $&noise_slicer_mv"
.endc
.end
