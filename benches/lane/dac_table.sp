meander-eye lane: slicer DAC code-to-threshold run
* writes dac_table.dat (wrdata: time vin clk hi_b lo_b code supply)
* ============================================================================
* dac_table.sp  threshold of each slicer against its trim code
* ============================================================================
.include header.spice
.include cells.spice

* ---------------------------------------------------------------------------
* settings
* ---------------------------------------------------------------------------
* Both slicers share one code. A coarse pass at codes 0 and 63 finds the ends
* of the span, then the fine pass ramps the input through a 16 mV window about
* the straight line between them at codes 0, 16, 32, 48 and 63.
.param offset  = -0.125
.param slope   = {0.25/63}
.param half    = 0.06
* The windows are placed on the slicers' input, so the idle front end's own
* differential output, found by an operating point first, is taken off the
* ramp. A front end far off balance then still gives a table of the slicers.
.param idle    = 0
.param center0 = {offset}
.param center1 = {offset + 63*slope}
.param center2 = {offset + 48*slope}
.param center3 = {offset + 32*slope}
.param center4 = {offset + 16*slope}

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* clock, 1 GHz through two inverters
* ---------------------------------------------------------------------------
.subckt dac_table_inv a y vdd vss params: wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends dac_table_inv

vclock clock_src 0 pulse(0 {vdd} 0.92n 30p 30p 470p 1n)
xclock1 clock_src clock_b vdd 0 dac_table_inv wn=1.5 wp=3.5
xclock2 clock_b   clk     vdd 0 dac_table_inv wn=4 wp=10
xwire_clk clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ---------------------------------------------------------------------------
* input and codes
* ---------------------------------------------------------------------------
* Each code sits at the bottom of its window for 16 clocks (24 after the jump
* from 0 to 63) while the trim nodes settle, then ramps through the window in
* 20 clocks. At ss_hot a 12-clock hold moved the thresholds at codes 48 and
* 32 by a ramp step, and 16 clocks after the jump moved the coarse ends.
* Codes change 0.7 ns after a clock edge, well away from the next one. The
* ramp is added in series with the outputs of an idle front end, so the
* slicers see the CTLE's own common mode and output resistance.
vsig_p inp outp pwl(
+ 0 {(center0 - idle - half)/2}  2.7n {(center0 - idle - half)/2}  18.7n {(center0 - idle - half)/2}
+ 38.7n {(center0 - idle + half)/2}  38.8n {(center1 - idle - half)/2}  62.7n {(center1 - idle - half)/2}
+ 82.7n {(center1 - idle + half)/2}  82.8n {(center2 - idle - half)/2}  98.7n {(center2 - idle - half)/2}
+ 118.7n {(center2 - idle + half)/2}  118.8n {(center3 - idle - half)/2}  134.7n {(center3 - idle - half)/2}
+ 154.7n {(center3 - idle + half)/2}  154.8n {(center4 - idle - half)/2}  170.7n {(center4 - idle - half)/2}
+ 190.7n {(center4 - idle + half)/2}
+ )
vsig_n inn outn pwl(
+ 0 {-(center0 - idle - half)/2}  2.7n {-(center0 - idle - half)/2}  18.7n {-(center0 - idle - half)/2}
+ 38.7n {-(center0 - idle + half)/2}  38.8n {-(center1 - idle - half)/2}  62.7n {-(center1 - idle - half)/2}
+ 82.7n {-(center1 - idle + half)/2}  82.8n {-(center2 - idle - half)/2}  98.7n {-(center2 - idle - half)/2}
+ 118.7n {-(center2 - idle + half)/2}  118.8n {-(center3 - idle - half)/2}  134.7n {-(center3 - idle - half)/2}
+ 154.7n {-(center3 - idle + half)/2}  154.8n {-(center4 - idle - half)/2}  170.7n {-(center4 - idle - half)/2}
+ 190.7n {-(center4 - idle + half)/2}
+ )
xwire_inp inp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwire_inn inn 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* code order 0 63 48 32 16
vcode0 code0 0 pwl(0 0 38.65n 0 38.75n {vdd} 82.65n {vdd} 82.75n 0)
vcode1 code1 0 pwl(0 0 38.65n 0 38.75n {vdd} 82.65n {vdd} 82.75n 0)
vcode2 code2 0 pwl(0 0 38.65n 0 38.75n {vdd} 82.65n {vdd} 82.75n 0)
vcode3 code3 0 pwl(0 0 38.65n 0 38.75n {vdd} 82.65n {vdd} 82.75n 0)
vcode4 code4 0 pwl(0 0 38.65n 0 38.75n {vdd} 118.65n {vdd} 118.75n 0 154.65n 0 154.75n {vdd})
vcode5 code5 0 pwl(0 0 38.65n 0 38.75n {vdd} 154.65n {vdd} 154.75n 0)

* ---------------------------------------------------------------------------
* idle front end, transmitter at its common mode
* ---------------------------------------------------------------------------
vtx tx 0 1.08
rtx_p tx pad_p 50
rtx_n tx pad_n 50
xterm pad_p pad_n term_p term_n vcm vdd 0 rx_term
xctle term_p term_n vcm 0 ibias_ctle outp outn vdd 0 ctle

* ---------------------------------------------------------------------------
* slicer pair, bias and loads
* ---------------------------------------------------------------------------
xpair inp inn clk 0 0 0 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5
+ ibias_dac dec vdd 0 slicer_pair
xwire_dec dec 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

xbias ibias_ctle ibias_pi0 ibias_pi1 ibias_dac ibias_dac1 ibias_dac2 ibias_dac3 vdd 0 bias_gen
xwire_ibias ibias_dac 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xdiode_pi0  ibias_pi0  ibias_pi0  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_pi1  ibias_pi1  ibias_pi1  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_dac1 ibias_dac1 ibias_dac1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_dac2 ibias_dac2 ibias_dac2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_dac3 ibias_dac3 ibias_dac3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------------------
* runs
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* the idle front end's differential output, with the ramp at zero
op
let idle_out = v(outp) - v(outn)
echo dac_table: idle front end $&idle_out V
alterparam idle = $&idle_out
reset

* coarse pass, codes 0 and 63, 120 mV windows about -125 and +125 mV
* Trapezoidal steps of 20 ps place the ends within about 2.5 mV, enough for
* the fine windows. Gear at 20 ps put code 0 of the latch with 4 um NMOS
* 7 mV low at ff_cold, and the fine window missed its threshold.
option method=trap
tran 20p 82.7n
let vin = v(inp) - v(inn)
let level = v(vdd)[0] / 2
meas tran flip_p0  when v(xpair.hib)=$&level fall=1 from=18.7n to=38.7n
meas tran flip_m0  when v(xpair.lob)=$&level fall=1 from=18.7n to=38.7n
meas tran flip_p63 when v(xpair.hib)=$&level fall=1 from=62.7n to=82.7n
meas tran flip_m63 when v(xpair.lob)=$&level fall=1 from=62.7n to=82.7n

* The coarse threshold is read as the fine pass reads it, just ahead of the
* deciding edge and the edge before. Between edges the kickback of a front end
* far off balance moves the input by up to 20 mV.
meas tran edge_p0  when v(clk)=$&level rise=last from=18.7n to=$&flip_p0
meas tran edge_m0  when v(clk)=$&level rise=last from=18.7n to=$&flip_m0
meas tran edge_p63 when v(clk)=$&level rise=last from=62.7n to=$&flip_p63
meas tran edge_m63 when v(clk)=$&level rise=last from=62.7n to=$&flip_m63
let one_p0   = edge_p0 - 20p
let one_m0   = edge_m0 - 20p
let one_p63  = edge_p63 - 20p
let one_m63  = edge_m63 - 20p
let zero_p0  = edge_p0 - 1.02n
let zero_m0  = edge_m0 - 1.02n
let zero_p63 = edge_p63 - 1.02n
let zero_m63 = edge_m63 - 1.02n
meas tran one_vp0   find vin at=$&one_p0
meas tran one_vm0   find vin at=$&one_m0
meas tran one_vp63  find vin at=$&one_p63
meas tran one_vm63  find vin at=$&one_m63
meas tran zero_vp0  find vin at=$&zero_p0
meas tran zero_vm0  find vin at=$&zero_m0
meas tran zero_vp63 find vin at=$&zero_p63
meas tran zero_vm63 find vin at=$&zero_m63
let coarse_p0  = (one_vp0 + zero_vp0) / 2
let coarse_m0  = (one_vm0 + zero_vm0) / 2
let coarse_p63 = (one_vp63 + zero_vp63) / 2
let coarse_m63 = (one_vm63 + zero_vm63) / 2
let low  = (coarse_p0 + coarse_m0) / 2
let high = (coarse_p63 + coarse_m63) / 2
let step = (high - low) / 63
echo dac_table: coarse ends $&low $&high V

* fine pass
alterparam offset = $&low
alterparam slope = $&step
alterparam half = 0.008
reset

* The StrongARM resolves within tens of picoseconds at ff_cold, so its
* threshold moves by several millivolts, and some decisions flip, unless
* the step is held to 5 ps.
option method=trap
tran 5p 190.7n 0 5p
let vin = v(inp) - v(inn)
let clk = v(clk)
let hi_b = v(xpair.hib)
let lo_b = v(xpair.lob)
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
let supply = v(vdd)
wrdata dac_table.dat vin clk hi_b lo_b code supply
.endc
.end
