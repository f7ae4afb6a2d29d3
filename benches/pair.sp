meander-eye slicer_pair: decision setup of the pair alone
* ============================================================================
* pair.sp  decision latch setup slack, both slicers, both polarities
* ============================================================================

vdd vdd 0 {vdd}

* ---------------------------------------------------------------- settings
* vcm is the CTLE output common mode at tt.
.param vcm = {vdd - 0.34}

.subckt pair_bench_inv a y vdd vss params: wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pair_bench_inv

* ---------------------------------------------------------------- DAC bias
* 20 uA at tt from a poly resistor into the pair's own reference mirror. It
* stands in for the constant-gm bias, so the current follows the resistor
* corner and the supply.
vbias_meter vdd bias_top 0
xbias_res bias_top ibias_dac 0 sky130_fd_pr__res_high_po w=0.35 l=55
xwire_ibias ibias_dac 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* ---------------------------------------------------------------- input
* Each side is the common mode plus half of a settable centre and half of a
* +-10 mV square wave that changes sign at every falling clock edge, and
* reaches the pair through the CTLE's 400 ohm and the input spine.
vcm cm 0 {vcm}
vcenter_p centre_p cm 0
vcenter_n cm centre_n 0
vstep_p sig_p centre_p pulse(-5m 5m 0.55n 50p 50p 950p 2n)
vstep_n centre_n sig_n pulse(-5m 5m 0.55n 50p 50p 950p 2n)
xsource_p sig_p inp 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xsource_n sig_n inn 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xwire_inp inp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwire_inn inn 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* ---------------------------------------------------------------- clock
* 1 GHz through two inverters, the last one sized like the clock buffer's
* output stage, and 15 fF of route.
vclock clock_src 0 pulse(0 {vdd} 0.05n 30p 30p 470p 1n)
xclock1 clock_src clock_b vdd 0 pair_bench_inv wn=1.5 wp=3.5
xclock2 clock_b   clk     vdd 0 pair_bench_inv wn=4 wp=15
xwire_clk clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ---------------------------------------------------------------- select and codes
* sel comes from the other pair's output driver and is set by the timing
* runs below. Codes 32 and 31 leave the +h1 and -h1 thresholds within about
* 1 mV of zero on the schematic.
vselect select_src 0 0
xselect select_src sel vdd 0 pair_bench_inv wn=3 wp=6
xwire_sel sel 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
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

* ---------------------------------------------------------------- pair and its loads
* dec drives its route, the other data pair's select pass gates and pick
* inverter, and a deserialiser's capture latch, open while clk is low.
xpair inp inn clk sel force force code_p0 code_p1 code_p2 code_p3 code_p4 code_p5
+ code_m0 code_m1 code_m2 code_m3 code_m4 code_m5 ibias_dac dec vdd 0 slicer_pair
xwire_dec dec 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xsel_n dec vdd pick_load 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel_p dec 0 pick_load vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpick_load pick_load pick_out vdd 0 pair_bench_inv wn=1 wp=2
xcapture_n dec clock_b deser_x 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcapture_p dec clk deser_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcapture_inv deser_x deser_xb vdd 0 pair_bench_inv wn=0.42 wp=0.84

* ---------------------------------------------------------------- figures
* First each threshold is bisected to 0.2 mV within +-150 mV, with the square
* wave off, as the DAC bench does: a run is the operating point with the clock low and two
* evaluations, read at the end of the second high phase. Then each slicer
* in turn is selected and fed its threshold +-10 mV for five periods.
* The decisions of the fourth and fifth rising edges are timed: the mux
* output's half-swing crossing against the falling crossing of the latch's
* own delayed clock (clk_latch) after it.
.control
option noinit
option noopiter
option method=trap
save v(xpair.hi) v(xpair.lo) v(xpair.mux) v(xpair.clk_latch) v(clk) v(vdd) i(vbias_meter)

op
let supply = v(vdd)
set supply = "$&supply"
let bias_ua = 1e6 * i(vbias_meter)
echo ibias_dac_ua = $&bias_ua
destroy all

* thresholds
alter @vstep_p[pulse] = [ 0 0 0.55n 50p 50p 950p 2n ]
alter @vstep_n[pulse] = [ 0 0 0.55n 50p 50p 950p 2n ]
set low_p = -0.15
set high_p = 0.15
set low_m = -0.15
set high_m = 0.15
let width_p = 0.3
let width_m = 0.3
let runs = 0
while (width_p gt 2e-4) or (width_m gt 2e-4)
  if width_p gt 2e-4
    let middle = ($low_p + $high_p) / 2
  else
    let middle = ($low_m + $high_m) / 2
  end
  set input = "$&middle"
  let half = middle / 2
  alter vcenter_p dc = $&half
  alter vcenter_n dc = $&half
  tran 5p 1.58n 1.55n 5p
  let one_p = mean(v(xpair.hi)) gt $supply / 2
  let one_m = mean(v(xpair.lo)) gt $supply / 2
  set decision_p = "$&one_p"
  set decision_m = "$&one_m"
  destroy $curplot
  if ($input gt $low_p) and ($input lt $high_p)
    if $decision_p
      set high_p = "$input"
    else
      set low_p = "$input"
    end
  end
  if ($input gt $low_m) and ($input lt $high_m)
    if $decision_m
      set high_m = "$input"
    else
      set low_m = "$input"
    end
  end
  let width_p = $high_p - $low_p
  let width_m = $high_m - $low_m
  let runs = runs + 1
  set runs = "$&runs"
end
if ($low_p eq -0.15) or ($high_p eq 0.15) or ($low_m eq -0.15) or ($high_m eq 0.15)
  echo pair: a threshold lies outside -150 to +150 mV
  quit 1
end
let threshold_p = ($low_p + $high_p) / 2
let threshold_m = ($low_m + $high_m) / 2
let threshold_p_mv = 1000 * threshold_p
let threshold_m_mv = 1000 * threshold_m
echo threshold_p_mv = $&threshold_p_mv
echo threshold_m_mv = $&threshold_m_mv
set threshold_p = "$&threshold_p"
set threshold_m = "$&threshold_m"

* timing, +h1 slicer
alter @vstep_p[pulse] = [ -5m 5m 0.55n 50p 50p 950p 2n ]
alter @vstep_n[pulse] = [ -5m 5m 0.55n 50p 50p 950p 2n ]
let half = $threshold_p / 2
alter vselect dc = 0
alter vcenter_p dc = $&half
alter vcenter_n dc = $&half
tran 2p 6n
meas tran t_open_a  when v(clk)=$supply/2 rise=4
meas tran t_open_b  when v(clk)=$supply/2 rise=5
meas tran t_close_a when v(xpair.clk_latch)=$supply/2 fall=4
meas tran t_close_b when v(xpair.clk_latch)=$supply/2 fall=5
meas tran t_mux_a   when v(xpair.mux)=$supply/2 cross=last from=$&t_open_a to=$&t_close_a
meas tran t_mux_b   when v(xpair.mux)=$supply/2 cross=last from=$&t_open_b to=$&t_close_b
meas tran level_a   find v(xpair.mux) at=$&t_close_a
meas tran t_clock_fall when v(clk)=$supply/2 fall=4
let latch_delay_ps = 1e12 * (t_close_a - t_clock_fall)
echo latch_delay_ps = $&latch_delay_ps
let slack_a = 1e12 * (t_close_a - t_mux_a)
let slack_b = 1e12 * (t_close_b - t_mux_b)
if level_a gt $supply / 2
  set rise_p = "$&slack_a"
  set fall_p = "$&slack_b"
else
  set rise_p = "$&slack_b"
  set fall_p = "$&slack_a"
end
echo setup_p_rise_ps = $rise_p
echo setup_p_fall_ps = $fall_p
destroy $curplot

* timing, -h1 slicer
let half = $threshold_m / 2
alter vselect dc = $supply
alter vcenter_p dc = $&half
alter vcenter_n dc = $&half
tran 2p 6n
meas tran t_open_a  when v(clk)=$supply/2 rise=4
meas tran t_open_b  when v(clk)=$supply/2 rise=5
meas tran t_close_a when v(xpair.clk_latch)=$supply/2 fall=4
meas tran t_close_b when v(xpair.clk_latch)=$supply/2 fall=5
meas tran t_mux_a   when v(xpair.mux)=$supply/2 cross=last from=$&t_open_a to=$&t_close_a
meas tran t_mux_b   when v(xpair.mux)=$supply/2 cross=last from=$&t_open_b to=$&t_close_b
meas tran level_a   find v(xpair.mux) at=$&t_close_a
let slack_a = 1e12 * (t_close_a - t_mux_a)
let slack_b = 1e12 * (t_close_b - t_mux_b)
if level_a gt $supply / 2
  set rise_m = "$&slack_a"
  set fall_m = "$&slack_b"
else
  set rise_m = "$&slack_b"
  set fall_m = "$&slack_a"
end
echo setup_m_rise_ps = $rise_m
echo setup_m_fall_ps = $fall_m
destroy $curplot

let worst = min(min($rise_p, $fall_p), min($rise_m, $fall_m))
echo setup_slack_ps = $&worst
echo threshold_runs = $runs
.endc
.end
