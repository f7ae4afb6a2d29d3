meander-eye slicer_pair: trim threshold against input common mode
* ============================================================================
* dac.sp  trim DAC span and common-mode shift of one slicer pair
* ============================================================================

vdd vdd 0 {vdd}

* ---------------------------------------------------------------- bias
.subckt dac_bench_inv a y vdd vss params: wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends dac_bench_inv

xbias ibias_ctle ibias_pi0 ibias_pi1 ibias_dac ibias_dac1 ibias_dac2 ibias_dac3 vdd 0 bias_gen
xwire_ibias ibias_dac 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xdiode_ctle ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_pi0  ibias_pi0  ibias_pi0  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_pi1  ibias_pi1  ibias_pi1  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_dac1 ibias_dac1 ibias_dac1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_dac2 ibias_dac2 ibias_dac2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_dac3 ibias_dac3 ibias_dac3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------- input source
* A copy of one CTLE leg (its 400 ohm load, one input device with its gate at
* 0.6 vdd as the termination sets it, and one 0.9 mA tail) gives the idle
* common mode of the corner. The shift and the differential input are added
* in series, and each side reaches the pair through 400 ohm, as from the
* CTLE's outputs.
xcm_top  vdd      cm_gate 0 sky130_fd_pr__res_high_po w=1.41 l=54
xcm_bot  cm_gate  0       0 sky130_fd_pr__res_high_po w=1.41 l=81
xcm_load vdd cm_idle 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xcm_in   cm_idle cm_gate cm_tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4
xcm_sink cm_tail ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=45 m=45
xcm_hold cm_idle 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vshift cm_src cm_idle 0
vsig_p sig_p cm_src 0
vsig_n cm_src sig_n 0
xsource_p sig_p inp 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xsource_n sig_n inn 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xwire_inp inp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwire_inn inn 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* ---------------------------------------------------------------- clock
* 1 GHz through two inverters, the last one sized like the clock buffer's
* output stage. The first rising edge comes 0.1 ns after the operating point.
vclock clock_src 0 pulse(0 {vdd} 0.05n 30p 30p 470p 1n)
xclock1 clock_src clock_b vdd 0 dac_bench_inv wn=1.5 wp=3.5
xclock2 clock_b   clk     vdd 0 dac_bench_inv wn=4 wp=10
xwire_clk clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ---------------------------------------------------------------- codes
* static, set by the search below
vcode_p0 code_p0 0 0
vcode_p1 code_p1 0 0
vcode_p2 code_p2 0 0
vcode_p3 code_p3 0 0
vcode_p4 code_p4 0 0
vcode_p5 code_p5 0 0
vcode_m0 code_m0 0 0
vcode_m1 code_m1 0 0
vcode_m2 code_m2 0 0
vcode_m3 code_m3 0 0
vcode_m4 code_m4 0 0
vcode_m5 code_m5 0 0

* ---------------------------------------------------------------- pair and its loads
* sel high, so the mux passes the +h1 slicer. dec drives its route, the other
* data pair's select pass gates and pick inverter, and a deserialiser input.
xpair inp inn clk vdd 0 0 code_p0 code_p1 code_p2 code_p3 code_p4 code_p5
+ code_m0 code_m1 code_m2 code_m3 code_m4 code_m5 ibias_dac dec vdd 0 slicer_pair
xwire_dec dec 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xsel_n dec vdd pick_load 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel_p dec 0 pick_load vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpick_load pick_load pick_out vdd 0 dac_bench_inv wn=1 wp=2
xwire_pick pick_load 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xdeser_load dec deser_in vdd 0 dac_bench_inv wn=0.42 wp=0.84

* ---------------------------------------------------------------- search
* Each threshold is bisected on the input to 0.1 mV. A run is the operating
* point with the clock low and two evaluations, and the decision is read at
* the end of the second high phase. Both slicers share the runs: a run whose input lies
* inside the other slicer's interval narrows that one too. The sources are
* altered between runs, so the circuit is never reloaded. A threshold that
* leaves its starting interval stops the bench.
.control
option noinit
option noopiter
option method=trap
save v(xpair.hi) v(xpair.lo) v(vdd)

op
let supply = v(vdd)
set supply = "$&supply"
destroy all

let resolution = 1e-4
let failed = 0

foreach job 1 2 3 4 5 6 7 8

  * code, common-mode shift and starting interval
  if $job eq 1
    set code = 0
    set shift = 0
    set low_p = -0.3
    set high_p = 0
  end
  if $job eq 2
    set code = 63
    set shift = 0
    set low_p = 0
    set high_p = 0.3
  end
  if $job eq 3
    set code = 16
    set shift = 0
    let guess = $thr_p_1 + ($thr_p_2 - $thr_p_1) * 16 / 63
  end
  if $job eq 4
    set code = 48
    set shift = 0
    let guess = $thr_p_1 + ($thr_p_2 - $thr_p_1) * 48 / 63
  end
  if ($job eq 3) or ($job eq 4)
    let low = guess - 0.02
    let high = guess + 0.02
    set low_p = "$&low"
    set high_p = "$&high"
  end
  if $job eq 5
    set code = 16
    set shift = -0.05
  end
  if $job eq 6
    set code = 16
    set shift = 0.05
  end
  if $job eq 7
    set code = 48
    set shift = -0.05
  end
  if $job eq 8
    set code = 48
    set shift = 0.05
  end
  if $job ge 5
    if $code eq 16
      let low = $thr_p_3 - 0.01
      let high = $thr_p_3 + 0.01
    else
      let low = $thr_p_4 - 0.01
      let high = $thr_p_4 + 0.01
    end
    set low_p = "$&low"
    set high_p = "$&high"
  end
  set low_m = "$low_p"
  set high_m = "$high_p"
  set start_low = "$low_p"
  set start_high = "$high_p"

  * both slicers at the job's code
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = $supply * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter vcode_p$bit dc = $&level
    alter vcode_m$bit dc = $&level
    let weight = 2 * weight
  end
  alter vshift dc = $shift

  * bisection
  let width_p = $high_p - $low_p
  let width_m = $high_m - $low_m
  let runs = 0
  while (width_p gt resolution) or (width_m gt resolution)
    if width_p gt resolution
      let middle = ($low_p + $high_p) / 2
    else
      let middle = ($low_m + $high_m) / 2
    end
    set input = "$&middle"
    let half = middle / 2
    alter vsig_p dc = $&half
    alter vsig_n dc = $&half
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

  * An end of the interval that never moved was never tried.
  if ($low_p eq $start_low) or ($high_p eq $start_high) or ($low_m eq $start_low) or ($high_m eq $start_high)
    echo dac: job $job at code $code, shift $shift V: threshold outside $start_low to $start_high V
    let failed = 1
  end
  let threshold_p = ($low_p + $high_p) / 2
  let threshold_m = ($low_m + $high_m) / 2
  set thr_p_$job = "$&threshold_p"
  set thr_m_$job = "$&threshold_m"
  echo dac: job $job, code $code, shift $shift V, +h1 $&threshold_p V, -h1 $&threshold_m V, $&runs runs
end

* ---------------------------------------------------------------- figures
* The shift is the largest change at codes 16 and 48 for either slicer, and
* the span is the smaller excursion from the threshold at code 31.5, taken
* as the mean of codes 16 and 48 less half a step.
if failed eq 0
  let shift_p16 = max(abs($thr_p_5 - $thr_p_3), abs($thr_p_6 - $thr_p_3))
  let shift_p48 = max(abs($thr_p_7 - $thr_p_4), abs($thr_p_8 - $thr_p_4))
  let shift_m16 = max(abs($thr_m_5 - $thr_m_3), abs($thr_m_6 - $thr_m_3))
  let shift_m48 = max(abs($thr_m_7 - $thr_m_4), abs($thr_m_8 - $thr_m_4))
  let threshold_cm_shift_mv = 1000 * max(max(shift_p16, shift_p48), max(shift_m16, shift_m48))
  let middle_p = ($thr_p_3 + $thr_p_4) / 2 - ($thr_p_2 - $thr_p_1) / 126
  let middle_m = ($thr_m_3 + $thr_m_4) / 2 - ($thr_m_2 - $thr_m_1) / 126
  let span_low_mv  = 1000 * min(middle_p - $thr_p_1, middle_m - $thr_m_1)
  let span_high_mv = 1000 * min($thr_p_2 - middle_p, $thr_m_2 - middle_m)
  let span_mv = min(span_low_mv, span_high_mv)
  print threshold_cm_shift_mv span_low_mv span_high_mv span_mv
else
  echo dac: no figures, a search failed
end
.endc
.end
