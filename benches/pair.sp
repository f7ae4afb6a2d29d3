meander-eye slicer_pair: decision setup of the pair alone
* ============================================================================
* pair.sp  decision latch setup slack, both slicers, both polarities
* ============================================================================

vdd vdd 0 {vdd}

* ---------------------------------------------------------------- settings
* vcm is the CTLE output common mode at tt. The hysteresis ramps move the
* input by ramp_rate a clock period, and start ramp_margin short of where
* the coarse pass saw the decisions change.
.param vcm         = {vdd - 0.34}
.param ramp_rate   = 0.1m
.param ramp_coarse = 1m
.param ramp_margin = 1.5m
.param ramp_step   = 5p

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
* Each threshold is bisected to 0.2 mV, with the square wave off, as the DAC
* bench does. A run is the operating point with the clock low and two
* evaluations, read at the end of the second high phase, so it carries no
* earlier decision. The bisection runs at four code settings, +h1 and -h1
* at 32 and 31, then at 31 and 32, then both at 0 and both at 63.
.csparam ramp_rate   = {ramp_rate}
.csparam ramp_coarse = {ramp_coarse}
.csparam ramp_margin = {ramp_margin}
.csparam ramp_step   = {ramp_step}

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

* thresholds at four code settings
alter @vstep_p[pulse] = [ 0 0 0.55n 50p 50p 950p 2n ]
alter @vstep_n[pulse] = [ 0 0 0.55n 50p 50p 950p 2n ]
let found_p = vector(4)
let found_m = vector(4)
let runs = 0
foreach setting 0 1 2 3
  if $setting eq 0
    set low_bits_p = 0
    set top_bit_p  = $supply
    set low_bits_m = $supply
    set top_bit_m  = 0
  end
  if $setting eq 1
    set low_bits_p = $supply
    set top_bit_p  = 0
    set low_bits_m = 0
    set top_bit_m  = $supply
  end
  if $setting eq 2
    set low_bits_p = 0
    set top_bit_p  = 0
    set low_bits_m = 0
    set top_bit_m  = 0
  end
  if $setting eq 3
    set low_bits_p = $supply
    set top_bit_p  = $supply
    set low_bits_m = $supply
    set top_bit_m  = $supply
  end
  foreach bit 0 1 2 3 4
    alter vcode_p$bit dc = $low_bits_p
    alter vcode_m$bit dc = $low_bits_m
  end
  alter vcode_p5 dc = $top_bit_p
  alter vcode_m5 dc = $top_bit_m
  set low_p = -0.25
  set high_p = 0.25
  set low_m = -0.25
  set high_m = 0.25
  let width_p = 0.5
  let width_m = 0.5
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
  end
  if ($low_p eq -0.25) or ($high_p eq 0.25) or ($low_m eq -0.25) or ($high_m eq 0.25)
    echo pair: a threshold at code setting $setting lies outside -250 to +250 mV
    shell sh $ROOT/benches/lib/deck_cpu.sh /proc/$$/stat
    quit 1
  end
  let found_p[$setting] = ($low_p + $high_p) / 2
  let found_m[$setting] = ($low_m + $high_m) / 2
end
echo threshold_runs = $&runs

* thresholds and offset at codes 32 and 31
let threshold_p = found_p[0]
let threshold_m = found_m[0]
let threshold_p_mv = 1000 * threshold_p
let threshold_m_mv = 1000 * threshold_m
echo threshold_p_mv = $&threshold_p_mv
echo threshold_m_mv = $&threshold_m_mv
let offset_p_mv = 500 * (found_p[0] + found_p[1])
let offset_m_mv = 500 * (found_m[0] + found_m[1])
echo offset_p_mv = $&offset_p_mv
echo offset_m_mv = $&offset_m_mv
let offset_mv = abs(offset_p_mv)
if abs(offset_m_mv) gt offset_mv
  let offset_mv = abs(offset_m_mv)
end
echo offset_mv = $&offset_mv
set threshold_p = "$&threshold_p"
set threshold_m = "$&threshold_m"

* codes 32 and 31 for the timing runs
foreach bit 0 1 2 3 4
  alter vcode_p$bit dc = 0
  alter vcode_m$bit dc = $supply
end
alter vcode_p5 dc = $supply
alter vcode_m5 dc = 0

* timing, +h1 slicer
* Each slicer in turn is selected and fed its threshold +-10 mV for five
* periods. The decisions of the fourth and fifth rising edges are timed:
* the mux output's half-swing crossing against the falling crossing of the
* latch's own delayed clock (clk_latch) after it.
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

* hysteresis at codes 0, 31 and 63
* Both slicers sit at one code and share one input, which the deck moves
* between clock edges while the transient is paused, 0.15 ns before each
* rising edge, after reading both decisions. The bisected threshold is not
* the clocked one (4 mV apart at code 0 at tt on the schematic, about 10 mV
* at mid code at ss_hot on the drawn pair), so a coarse pass finds it first.
* 0 settle    hold 6 mV below the bisected threshold until four zeros
* 1 coarse    climb ramp_coarse a period until both decide one
* 2 below     drop ramp_margin under the first change, hold for three zeros
* 3 rising    climb ramp_rate a period until both have changed
* 4 above     rise ramp_margin over the last change, hold for three ones
* 5 falling   fall ramp_rate a period until both have changed
* A slicer's threshold in a pass lies halfway between the inputs of the
* periods before and after its decision changed.
alter @vstep_p[pulse] = [ 0 0 0.55n 50p 50p 950p 2n ]
alter @vstep_n[pulse] = [ 0 0 0.55n 50p 50p 950p 2n ]
alter vselect dc = 0
set worst_hysteresis = 0
set hysteresis_found = 1
* After a code whose ramps find no threshold, the later codes are skipped,
* since the figure stays unprinted and each such code costs 100 periods.
foreach code 0 31 63
  if $hysteresis_found eq 0
    continue
  end
  if $code eq 0
    let centre = (found_p[2] + found_m[2]) / 2
    set low_bits = 0
    set top_bit  = 0
  end
  if $code eq 31
    let centre = (found_p[1] + found_m[0]) / 2
    set low_bits = $supply
    set top_bit  = 0
  end
  if $code eq 63
    let centre = (found_p[3] + found_m[3]) / 2
    set low_bits = $supply
    set top_bit  = $supply
  end
  foreach bit 0 1 2 3 4
    alter vcode_p$bit dc = $low_bits
    alter vcode_m$bit dc = $low_bits
  end
  alter vcode_p5 dc = $top_bit
  alter vcode_m5 dc = $top_bit

  let half = (centre - 6m) / 2
  set start = "$&half"
  alter vcenter_p dc = $&half
  alter vcenter_n dc = $&half
  delete all
  save v(xpair.hi) v(xpair.lo) v(clk)
  stop when time > 0.9n
  tran $&ramp_step 400n 0 $&ramp_step

  let phase = 0
  let input = 2 * $start
  let last = input
  let count = 0
  let first_change = 0
  let changed = 0 * vector(2)
  let threshold = 0 * vector(4)
  let cycle = 1
  let t_pause = 0.9n
  while cycle le 100
    let now = length(time) - 1
    let one = 0 * vector(2)
    let one[0] = v(xpair.hi)[now] gt $supply / 2
    let one[1] = v(xpair.lo)[now] gt $supply / 2
    let both_one = one[0] and one[1]
    let both_zero = (one[0] eq 0) and (one[1] eq 0)
    echo code $code cycle $&cycle phase $&phase: input $&input V, decisions $&one
    let next = input

    if phase eq 0
      if both_zero
        let count = count + 1
      else
        let count = 0
        let next = input - 4m
      end
      if count ge 4
        let phase = 1
        let next = input + ramp_coarse
      end
    else
    if phase eq 1
      if (one[0] or one[1]) and (first_change eq 0)
        let first_change = input
      end
      if both_one
        let phase = 2
        let next = first_change - ramp_margin
        let count = 0
      else
        let next = input + ramp_coarse
      end
    else
    if phase eq 2
      if both_zero
        let count = count + 1
      else
        let count = 0
        let next = input - 0.5m
      end
      if count ge 3
        let phase = 3
        let changed = 0 * vector(2)
        let next = input + ramp_rate
      end
    else
    if phase eq 3
      foreach side 0 1
        if (changed[$side] eq 0) and one[$side]
          let changed[$side] = 1
          let threshold[$side] = (last + input) / 2
        end
      end
      if changed[0] and changed[1]
        let phase = 4
        let next = input + ramp_margin
        let count = 0
      else
        let next = input + ramp_rate
      end
    else
    if phase eq 4
      if both_one
        let count = count + 1
      else
        let count = 0
        let next = input + 0.5m
      end
      if count ge 3
        let phase = 5
        let changed = 0 * vector(2)
        let next = input - ramp_rate
      end
    else
    if phase eq 5
      foreach side 0 1
        if (changed[$side] eq 0) and (one[$side] eq 0)
          let changed[$side] = 1
          let slot = $side + 2
          let threshold[slot] = (last + input) / 2
        end
      end
      if changed[0] and changed[1]
        let phase = 6
      else
        let next = input - ramp_rate
      end
    end
    end
    end
    end
    end
    end
    if phase eq 6
      break
    end

    let last = input
    let input = next
    let half = input / 2
    alter vcenter_p dc = $&half
    alter vcenter_n dc = $&half
    let cycle = cycle + 1
    let t_pause = t_pause + 1n
    delete all
    stop when time > $&t_pause
    resume
  end
  delete all

  * A ramp that finds no threshold leaves the figure unprinted, so the row
  * fails, while the setup and offset figures above still stand.
  if phase ne 6
    echo pair: code $code, the ramps did not find both thresholds within 100 periods
    set hysteresis_found = 0
  else
    let rise_p_mv = 1000 * threshold[0]
    let rise_m_mv = 1000 * threshold[1]
    let fall_p_mv = 1000 * threshold[2]
    let fall_m_mv = 1000 * threshold[3]
    let hysteresis_p = abs(rise_p_mv - fall_p_mv)
    let hysteresis_m = abs(rise_m_mv - fall_m_mv)
    echo code $code: +h1 rises at $&rise_p_mv mV and falls at $&fall_p_mv mV, -h1 rises at $&rise_m_mv mV and falls at $&fall_m_mv mV
    if hysteresis_p gt $worst_hysteresis
      set worst_hysteresis = "$&hysteresis_p"
    end
    if hysteresis_m gt $worst_hysteresis
      set worst_hysteresis = "$&hysteresis_m"
    end
  end
  destroy $curplot
end
if $hysteresis_found
  echo hysteresis_mv = $worst_hysteresis
else
  echo pair: no hysteresis figure, a ramp found no threshold
end

* CPU of this run
shell sh $ROOT/benches/lib/deck_cpu.sh /proc/$$/stat
.endc
.end
