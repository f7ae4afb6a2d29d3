clock_buffer: one mixer at code 8 into one clock buffer, design deck
* ============================================================================
* clock_buffer.sp  duty cycle of one buffer through its stages
* ============================================================================

* ---------------------------------------------------------------- supplies
vdd     vdd     0 {vdd}
vdd_clk vdd_clk 0 {vdd}
vdd_ctl vdd_ctl 0 {vdd}

* ---------------------------------------------------------------- bench clocks and bias
.include $ROOT/benches/lib/clock_source.sp
xsource ck_ip ck_in ck_qp ck_qn clock_source
xbias ibias_ctle ibias_pi ibias_spare dac0 dac1 dac2 dac3 vdd 0 bias_gen
xload_ctle  ibias_ctle  ibias_ctle  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_spare ibias_spare ibias_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac0  dac0        dac0        0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac1  dac1        dac1        0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac2  dac2        dac2        0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac3  dac3        dac3        0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------- code 8, controls through inverters
.subckt clock_buffer_driver a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends clock_buffer_driver
xdrive_on  0       cell_on  vdd_ctl 0 clock_buffer_driver
xdrive_off vdd_ctl cell_off vdd_ctl 0 clock_buffer_driver

* reset of the duty-cycle loop, released at 2 ns as in the lane
vreset reset_b 0 pwl(0 0 2n 0 2.03n {vdd})
xdrive_reset reset_b rst vdd_ctl 0 clock_buffer_driver

* ---------------------------------------------------------------- mixer, buffer and loads
xmix ck_ip ck_in ck_qp ck_qn cell_on cell_on cell_on cell_on cell_on cell_on cell_on cell_on
+ cell_off cell_off cell_off cell_off cell_off cell_off cell_off cell_off cell_off cell_off ibias_pi
+ mix_p mix_n vdd 0 pi_mixer
xbuf mix_p mix_n ibias_pi rst clk0 clk180 clk0_deser clk180_deser vdd_clk 0 cml2cmos
xwire_mix_p mix_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ 10 fF
xwire_mix_n mix_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* Capacitors stand in for a slicer pair's clock pin with its route and for
* the deserialiser clock net, so that the buffer's stages are seen alone.
xload_clk0   clk0         0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4   $ 62 fF
xload_clk180 clk180       0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xload_d0     clk0_deser   0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8   $ 70 fF
xload_d180   clk180_deser 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* ---------------------------------------------------------------- run
.tran 5p 12n

.control
run

* high time of each stage's signal over the tenth period, at its own middle
let half_vdd = v(vdd)[0]/2
meas tran mix_rise when v(mix_p)=v(mix_n) rise=10
meas tran mix_fall when v(mix_p)=v(mix_n) fall=10
meas tran stage_rise when v(xbuf.stage_p)=$&half_vdd rise=10
meas tran stage_fall when v(xbuf.stage_p)=$&half_vdd fall=10
meas tran clk0_rise when v(clk0)=$&half_vdd rise=10
meas tran clk0_fall when v(clk0)=$&half_vdd fall=10
meas tran clk180_rise when v(clk180)=$&half_vdd rise=10
meas tran clk180_fall when v(clk180)=$&half_vdd fall=11
meas tran buffer_current avg i(vdd_clk) from=6n to=12n

* A falling crossing may come first in the period, so the high time is
* taken modulo 1 ns.
let mix_high_ps    = 1e12*(mix_fall - mix_rise) - 1000*floor((mix_fall - mix_rise)/1n)
let stage_high_ps  = 1e12*(stage_fall - stage_rise) - 1000*floor((stage_fall - stage_rise)/1n)
let clk0_high_ps   = 1e12*(clk0_fall - clk0_rise) - 1000*floor((clk0_fall - clk0_rise)/1n)
let clk180_high_ps = 1e12*(clk180_fall - clk180_rise) - 1000*floor((clk180_fall - clk180_rise)/1n)
let half_period_ps = 1e12*(clk180_rise - clk0_rise) - 1000*floor((clk180_rise - clk0_rise)/1n)
let buffer_power_mw = -1000*buffer_current*v(vdd)[0]
echo "mix_high_ps = $&mix_high_ps"
echo "stage_high_ps = $&stage_high_ps"
echo "clk0_high_ps = $&clk0_high_ps"
echo "clk180_high_ps = $&clk180_high_ps"
echo "half_period_ps = $&half_period_ps"
echo "buffer_power_mw = $&buffer_power_mw"
.endc

.end
