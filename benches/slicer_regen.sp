meander-eye slicer_regen: StrongARM output stage near threshold
* ============================================================================
* slicer_regen.sp  output buffers and regeneration near threshold
* ============================================================================

vdd vdd 0 {vdd}

* ---------------------------------------------------------------- settings
* The wiring loads are those of the drawn pair's core nodes.
.param vcm      = {vdd - 0.34}
.param wire_out = 9.4f
.param wire_di  = 10.9f
.param span     = 6m
.param ramp_end = 50n

.subckt regen_bench_inv a y vdd vss params: wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends regen_bench_inv

* ---------------------------------------------------------------- DAC bias
vbias_meter vdd bias_top 0
xbias_res bias_top ibias_dac 0 sky130_fd_pr__res_high_po w=0.35 l=55
xwire_ibias ibias_dac 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* ---------------------------------------------------------------- input
* A differential ramp from -span to +span over ramp_end, 0.24 mV a clock
* period, so each slicer meets an input within 0.12 mV of its threshold.
vcm cm 0 {vcm}
vramp_p sig_p cm pwl(0 {-span/2} {ramp_end} {span/2})
vramp_n cm sig_n pwl(0 {-span/2} {ramp_end} {span/2})
xsource_p sig_p inp 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xsource_n sig_n inn 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xwire_inp inp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwire_inn inn 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* ---------------------------------------------------------------- clock
vclock clock_src 0 pulse(0 {vdd} 0.05n 30p 30p 470p 1n)
xclock1 clock_src clock_b vdd 0 regen_bench_inv wn=1.5 wp=3.5
xclock2 clock_b   clk     vdd 0 regen_bench_inv wn=4 wp=15
xwire_clk clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ---------------------------------------------------------------- codes
* Codes 32 and 31, thresholds within about 1 mV of zero.
vselect sel 0 0
vforce force 0 0
vcode_p0 code_p0 0 0
vcode_p1 code_p1 0 0
vcode_p2 code_p2 0 0
vcode_p3 code_p3 0 0
vcode_p4 code_p4 0 0
vcode_p5 code_p5 0 {vdd}
vcode_m0 code_m0 0 {vdd}
vcode_m1 code_m1 0 {vdd}
vcode_m2 code_m2 0 {vdd}
vcode_m3 code_m3 0 {vdd}
vcode_m4 code_m4 0 {vdd}
vcode_m5 code_m5 0 0

* ---------------------------------------------------------------- pair and drawn wiring
xpair inp inn clk sel force force code_p0 code_p1 code_p2 code_p3 code_p4 code_p5
+ code_m0 code_m1 code_m2 code_m3 code_m4 code_m5 ibias_dac dec vdd 0 slicer_pair
cwire_p_out_n xpair.xslicer_p.out_n 0 {wire_out}
cwire_p_out_p xpair.xslicer_p.out_p 0 {wire_out}
cwire_p_di_n  xpair.xslicer_p.di_n  0 {wire_di}
cwire_p_di_p  xpair.xslicer_p.di_p  0 {wire_di}
cwire_m_out_n xpair.xslicer_m.out_n 0 {wire_out}
cwire_m_out_p xpair.xslicer_m.out_p 0 {wire_out}
cwire_m_di_n  xpair.xslicer_m.di_n  0 {wire_di}
cwire_m_di_p  xpair.xslicer_m.di_p  0 {wire_di}
xwire_dec dec 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

* ---------------------------------------------------------------- figures
* Over every evaluation of the ramp, for each slicer: the peak of the lower
* of set and reset (both buffers past their threshold at once when it nears
* half the supply), and the latest time from clk rising to the higher of the
* two crossing half the supply.
.control
option noinit
option noopiter
option method=trap
let step = 2p
if $?regen_step
  let step = $regen_step
end
save v(clk) v(xpair.xslicer_p.set) v(xpair.xslicer_p.reset) v(xpair.xslicer_m.set) v(xpair.xslicer_m.reset)
+ v(xpair.xslicer_p.out_n) v(xpair.xslicer_p.out_p) v(xpair.xslicer_m.out_n) v(xpair.xslicer_m.out_p) v(vdd)
tran $&step 50.6n 0.5n $&step
let supply = v(vdd)[0]
set supply = "$&supply"

foreach side p m
  let set_v   = v(xpair.xslicer_{$side}.set)
  let reset_v = v(xpair.xslicer_{$side}.reset)
  let lower   = (set_v lt reset_v) * set_v + (set_v ge reset_v) * reset_v
  let higher  = (set_v lt reset_v) * reset_v + (set_v ge reset_v) * set_v
  let out_n   = v(xpair.xslicer_{$side}.out_n)
  let out_p   = v(xpair.xslicer_{$side}.out_p)
  let out_high = (out_n gt out_p) * out_n + (out_n le out_p) * out_p
  let both_mv = 1000 * vecmax(lower)
  let dip_mv  = 1000 * vecmin(out_high)
  echo both_high_{$side}_mv = $&both_mv
  echo common_dip_{$side}_mv = $&dip_mv

  let worst = 0
  let late  = 0
  let cycle = 1
  while cycle le 49
    set cycle = "$&cycle"
    meas tran t_open when v(clk)=$supply/2 rise=$cycle
    let t_end = t_open + 470p
    let t_decide = t_end
    meas tran t_decide when higher=$supply/2 rise=1 from=$&t_open to=$&t_end
    let delay = t_decide - t_open
    if $?regen_verbose
      echo cycle $cycle $&delay
    end
    if delay gt worst
      let worst = delay
      let late  = cycle
    end
    let cycle = cycle + 1
  end
  let worst_ps = 1e12 * worst
  echo resolve_{$side}_ps = $&worst_ps
  echo resolve_{$side}_cycle = $&late
end
.endc
.end
