meander-eye slicer_pair: trimmed and raw offset with mismatch
* ============================================================================
* slicer.sp  offset null, residual offset and DAC span of one pair
* ============================================================================

vdd vdd 0 {vdd}

* ---------------------------------------------------------------- bias
.subckt slicer_bench_inv a y vdd vss params: wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends slicer_bench_inv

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
* output stage. The first rising edge comes about 50 ps after the operating
* point.
vclock clock_src 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
xclock1 clock_src clock_b vdd 0 slicer_bench_inv wn=1.5 wp=3.5
xclock2 clock_b   clk     vdd 0 slicer_bench_inv wn=4 wp=10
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
xpick_load pick_load pick_out vdd 0 slicer_bench_inv wn=1 wp=2
xwire_pick pick_load 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xdeser_load dec deser_in vdd 0 slicer_bench_inv wn=0.42 wp=0.84

* ---------------------------------------------------------------- search
* The sources are altered between runs, so the circuit is never reloaded and
* the sample keeps its mismatch. A run is the operating point with the clock
* low and one evaluation. The decision is read at the end of the clock's low
* phase, just before the next rising edge, because on the drawn pair at
* ss_hot it reaches q only after clk has fallen (the pair's decision latch
* closes about 470 ps later), and a read at the end of the high phase saw
* the operating point's q in every run. The null is
* a binary search of each code with the inputs shorted, as the logic's, run
* for both slicers at once. Each threshold is then bisected on the input,
* both slicers sharing every run whose input lies inside the other's
* interval. An interval whose end was never tried is searched again from
* +-0.3 V.
.control
* noopiter skips the plain Newton attempt, which never converges here
* and cost a third of each operating point.
option noinit
option noopiter
option method=trap
save v(xpair.hi) v(xpair.lo) v(vdd)

op
let supply = v(vdd)
set supply = "$&supply"
destroy all
let failed = 0

* ---------------------------------------------------------------- offset null
alter vsig_p dc = 0
alter vsig_n dc = 0
set code_p = 0
set code_m = 0
let weight = 32
foreach step 5 4 3 2 1 0
  let trial_p = $code_p + weight
  let trial_m = $code_m + weight
  let bit_weight = 1
  foreach bit 0 1 2 3 4 5
    let level_p = $supply * (floor(trial_p / bit_weight) - 2 * floor(trial_p / (2 * bit_weight)))
    let level_m = $supply * (floor(trial_m / bit_weight) - 2 * floor(trial_m / (2 * bit_weight)))
    alter vcode_p$bit dc = $&level_p
    alter vcode_m$bit dc = $&level_m
    let bit_weight = 2 * bit_weight
  end
  tran 5p 1n 0.95n 5p
  let one_p = mean(v(xpair.hi)) gt $supply / 2
  let one_m = mean(v(xpair.lo)) gt $supply / 2
  set decision_p = "$&one_p"
  set decision_m = "$&one_m"
  destroy $curplot
  * a 1 with the inputs shorted means the threshold is still below zero
  if $decision_p
    set code_p = "$&trial_p"
  end
  if $decision_m
    set code_m = "$&trial_m"
  end
  let weight = weight / 2
end
set null_p = "$code_p"
set null_m = "$code_m"

* ---------------------------------------------------------------- thresholds
* job 1 at the null codes, 2 and 3 at codes 0 and 63, 4 at code 32
let step = 0.0043
foreach job 1 2 3 4
  if $job eq 1
    set code_p = "$null_p"
    set code_m = "$null_m"
    set low_p = -0.009
    set high_p = 0.003
    set low_m = -0.009
    set high_m = 0.003
    let resolution = 2e-4
  end
  if $job eq 2
    set code_p = 0
    set code_m = 0
    let low = $thr_p_1 - ($null_p * step * 1.25) - 0.01
    let high = $thr_p_1 - ($null_p * step * 0.8) + 0.01
    set low_p = "$&low"
    set high_p = "$&high"
    let low = $thr_m_1 - ($null_m * step * 1.25) - 0.01
    let high = $thr_m_1 - ($null_m * step * 0.8) + 0.01
    set low_m = "$&low"
    set high_m = "$&high"
    let resolution = 1e-3
  end
  if $job eq 3
    set code_p = 63
    set code_m = 63
    let low = $thr_p_1 + ((63 - $null_p) * step * 0.8) - 0.01
    let high = $thr_p_1 + ((63 - $null_p) * step * 1.25) + 0.01
    set low_p = "$&low"
    set high_p = "$&high"
    let low = $thr_m_1 + ((63 - $null_m) * step * 0.8) - 0.01
    let high = $thr_m_1 + ((63 - $null_m) * step * 1.25) + 0.01
    set low_m = "$&low"
    set high_m = "$&high"
    let resolution = 1e-3
  end
  if $job eq 4
    set code_p = 32
    set code_m = 32
    let guess = $thr_p_2 + ($thr_p_3 - $thr_p_2) * 32 / 63
    let low = guess - 0.008
    let high = guess + 0.008
    set low_p = "$&low"
    set high_p = "$&high"
    let guess = $thr_m_2 + ($thr_m_3 - $thr_m_2) * 32 / 63
    let low = guess - 0.008
    let high = guess + 0.008
    set low_m = "$&low"
    set high_m = "$&high"
    let resolution = 5e-4
  end

  let bit_weight = 1
  foreach bit 0 1 2 3 4 5
    let level_p = $supply * (floor($code_p / bit_weight) - 2 * floor($code_p / (2 * bit_weight)))
    let level_m = $supply * (floor($code_m / bit_weight) - 2 * floor($code_m / (2 * bit_weight)))
    alter vcode_p$bit dc = $&level_p
    alter vcode_m$bit dc = $&level_m
    let bit_weight = 2 * bit_weight
  end

  let runs = 0
  let passes = 0
  let again = 1
  while again
    set start_low_p = "$low_p"
    set start_high_p = "$high_p"
    set start_low_m = "$low_m"
    set start_high_m = "$high_m"
    let width_p = $high_p - $low_p
    let width_m = $high_m - $low_m
    let open_p = width_p gt resolution
    let open_m = width_m gt resolution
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
      tran 5p 1n 0.95n 5p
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

    * An end of an open interval that never moved was never tried.
    let again = 0
    let passes = passes + 1
    if open_p and (($low_p eq $start_low_p) or ($high_p eq $start_high_p))
      set low_p = -0.3
      set high_p = 0.3
      let again = 1
    end
    if open_m and (($low_m eq $start_low_m) or ($high_m eq $start_high_m))
      set low_m = -0.3
      set high_m = 0.3
      let again = 1
    end
    if again and (passes ge 2)
      echo slicer: job $job found no threshold within +-0.3 V
      let failed = 1
      let again = 0
    end
  end

  let threshold_p = ($low_p + $high_p) / 2
  let threshold_m = ($low_m + $high_m) / 2
  set thr_p_$job = "$&threshold_p"
  set thr_m_$job = "$&threshold_m"
  echo slicer: job $job, codes $code_p and $code_m, +h1 $&threshold_p V, -h1 $&threshold_m V, $&runs runs
end

* ---------------------------------------------------------------- figures
* The raw offset is the threshold at code 31.5, half a step below code 32.
* The span is the smaller excursion of codes 0 and 63 from it.
if failed eq 0
  let offset_trimmed_mv = 1000 * max(abs($thr_p_1), abs($thr_m_1))
  let raw_p = $thr_p_4 - ($thr_p_3 - $thr_p_2) / 126
  let raw_m = $thr_m_4 - ($thr_m_3 - $thr_m_2) / 126
  let offset_raw_mv = 1000 * raw_p
  let offset_raw_minus_mv = 1000 * raw_m
  let dac_span_mv = 1000 * min(min(raw_p - $thr_p_2, $thr_p_3 - raw_p), min(raw_m - $thr_m_2, $thr_m_3 - raw_m))
  echo slicer: null codes $null_p and $null_m
  print offset_trimmed_mv offset_raw_mv offset_raw_minus_mv dac_span_mv
else
  echo slicer: no figures, a search failed
end

* CPU of this run
shell sh $ROOT/benches/lib/deck_cpu.sh /proc/$$/stat
.endc
.end
