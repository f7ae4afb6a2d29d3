meander-eye model: slicer aperture delay and integration time
* ============================================================================
* slicer_aperture.sp  input step swept across the slicer's clock edge
* ============================================================================
* The +h1 slicer of one pair sits at code 32. A 20 mV step through the CTLE's
* 400 ohm crosses its threshold at a swept time, and the crossing at which
* the decision flips, less the clock-pin crossing, is the aperture delay.
.include header.spice
.include cells.spice

* ---------------------------------------------------------------------------
* settings
* ---------------------------------------------------------------------------
.param vcm   = {vdd - 0.34}
.param swing = 20m
.param shift = 0
.param edge  = 30p

* ---------------------------------------------------------------------------
* supply and clock
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

.subckt aperture_inv a y vdd vss params: wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends aperture_inv

* A buffered 30 ps clock whose output stage is sized like cml2cmos.
vclock clock_src 0 pulse(0 {vdd} 1.92n {edge} {edge} {0.5n - edge} 1n)
xclock1 clock_src clock_b vdd 0 aperture_inv wn=1.5 wp=3.5
xclock2 clock_b   clk     vdd 0 aperture_inv wn=4 wp=10
xwire_clk clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ clock route to one pair

* ---------------------------------------------------------------------------
* input
* ---------------------------------------------------------------------------
* The step leaves the source 'shift' after 2 ns, near the second clock edge.
vsig_p sig_p 0 pwl(0 {vcm - swing/4} {2n + shift} {vcm - swing/4} {2n + shift + edge} {vcm + swing/4})
vsig_n sig_n 0 pwl(0 {vcm + swing/4} {2n + shift} {vcm + swing/4} {2n + shift + edge} {vcm - swing/4})
rsource_p sig_p vin_p 400
rsource_n sig_n vin_n 400
xwire_vin_p vin_p 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF spine, as in the lane
xwire_vin_n vin_n 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF spine, as in the lane

* ---------------------------------------------------------------------------
* slicer pair, +h1 slicer at code 32, -h1 at code 31
* ---------------------------------------------------------------------------
xbias ibias_ctle ibias_pi0 ibias_pi1 ibias_dac ibias_dac1 ibias_dac2 ibias_dac3 vdd 0 bias_gen
xdiode_ctle ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ CTLE's mirror
xdiode_pi0  ibias_pi0  ibias_pi0  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mixer's mirror
xdiode_pi1  ibias_pi1  ibias_pi1  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mixer's mirror
xdiode_dac1 ibias_dac1 ibias_dac1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ other pairs' mirrors
xdiode_dac2 ibias_dac2 ibias_dac2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ other pairs' mirrors
xdiode_dac3 ibias_dac3 ibias_dac3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ other pairs' mirrors

xpair vin_p vin_n clk high 0 0
+ 0 0 0 0 0 high high high high high high 0
+ ibias_dac dec vdd 0 slicer_pair
xwire_dec dec 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ route, the other pair's sel and a deserialiser input
xload_dec dec dec_b vdd 0 aperture_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------------------
* run
* ---------------------------------------------------------------------------
* Bisection on the step's time: a step early enough is decided as 1, a late
* one as 0. Each run records the input's crossing of the threshold at code 32
* and the clock pin's crossing.
.options method=gear
.control
let early = -200e-12
let late = 200e-12
let threshold = 0.96e-3
let k = 0
while k < 10
  let middle = (early + late) / 2
  alterparam shift = $&middle
  reset
  tran 1p 2.45n 1.5n
  meas tran t_clock when v(clk)=0.9 rise=1 from=1.9n
  meas tran decided find v(xpair.hi) at=2.4n
  if decided > 0.9
    let early = middle
  else
    let late = middle
  end
  let k = k + 1
end

* final run at the flip, for the crossing and the integration time
let middle = (early + late) / 2
alterparam shift = $&middle
reset
tran 1p 2.45n 1.5n
meas tran t_clock when v(clk)=0.9 rise=1 from=1.9n
let vdiff = v(vin_p) - v(vin_n)
meas tran t_input when vdiff=$&threshold rise=1 from=1.5n
meas tran v_supply find v(vdd) at=$&t_clock
meas tran v_trim_p find v(xpair.xslicer_p.trim_p) at=$&t_clock
meas tran v_trim_n find v(xpair.xslicer_p.trim_n) at=$&t_clock

* Integration ends when the integrating nodes have fallen by a latch NMOS
* threshold (0.45 V at tt) below the precharged outputs, and the replica
* holds its drains halfway down.
let v_end = v_supply - 0.45
let di_mean = (v(xpair.xslicer_p.di_n) + v(xpair.xslicer_p.di_p)) / 2
meas tran t_end when di_mean=$&v_end fall=1 from=1.9n
let aperture_ps = (t_input - t_clock) * 1e12
let t_int_ps = (t_end - t_clock) * 1e12
let v_mid = v_supply - 0.225
echo "aperture_ps = $&aperture_ps"
echo "t_int_ps = $&t_int_ps"
echo "v_mid_v = $&v_mid"
echo "v_trim_p_v = $&v_trim_p"
echo "v_trim_n_v = $&v_trim_n"
.endc
.end
