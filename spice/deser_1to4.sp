* ============================================================================
* deser_1to4.sp  retiming latches and 1:4 latch deserialiser
* ============================================================================

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------
.subckt deser_1to4_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for a mid-rail trip point
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
.ends deser_1to4_inv

* Local clock pair from one divided clock: en follows ck, enb is its
* complement
.subckt deser_1to4_clkbuf ck en enb vdd vss
xp1 enb ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ ten latches and the second stage, light on the shared clock
xn1 enb ck  vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ ten latches and the second stage, light on the shared clock
xp2 en  enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ up to ten latches
xn2 en  enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ up to ten latches
.ends deser_1to4_clkbuf

* Static transmission-gate latch, transparent while en is high (enb is its
* complement). q is driven by the second inverter, which also holds x
* through the feedback gate, so every device can stay at minimum size.
.subckt deser_1to4_latch d q en enb vdd vss
xpass_n d  en  x  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xpass_p d  enb x  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for an even pass gate
xinv_np xb x   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for a mid-rail trip point
xinv_nn xb x   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xout_p  q  xb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the next latch and the keeper
xout_n  q  xb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xkeep_n q  enb x  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holding only
xkeep_p q  en  x  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holding only
.ends deser_1to4_latch

* ----------------------------------------------------------------------------
* deserialiser
* ----------------------------------------------------------------------------
* Ports: din first first_b second second_b clk0 clk0b clk500 clk250
*        q0 q1 q2 q3 vdd vss
* clk0 and clk0b take the clk0 and clk180 deserialiser clocks (cml2cmos
* outd), and clk500 and clk250 come from clk_div. The first latch captures
* din while the stream's own slicer clock is low. The second retimes the even
* streams on clk0 falling and is tied transparent for the odd ones.
*   stream      first   first_b  second  second_b
*   data even   clk180  clk0     clk0    clk180
*   edge even   clk270  clk90    clk0    clk180
*   data odd    clk0    clk180   vdd     vss
*   edge odd    clk90   clk270   vdd     vss
* q0 to q3 hold the samples of four successive clk0 periods in time order.
* They change just after clk250 rising and are read at clk250 falling. The
* word read at the clk250 falling edge after clk0 falling edge N holds the
* periods that start at clk0 rising edges N-7 to N-4.
.subckt deser_1to4 din first first_b second second_b clk0 clk0b clk500 clk250
+ q0 q1 q2 q3 vdd vss

* capture and retiming
* The capture latch and the slicer's decision latch form a master-slave
* pair. The inverter pair adds about 60 ps at tt to the hold time that the
* slicer leaves, and more delay here would eat into the odd edge stream's
* setup at the ends of the phase scan.
xinv_in0    din      din_b    vdd vss deser_1to4_inv
xinv_in1    din_b    din_d    vdd vss deser_1to4_inv
xlat_first  din_d    first_q  first  first_b  vdd vss deser_1to4_latch
xlat_second first_q  second_q second second_b vdd vss deser_1to4_latch
xlat_align  second_q aligned  clk0b  clk0     vdd vss deser_1to4_latch

* local clocks
xbuf_500 clk500 c500 c500b vdd vss deser_1to4_clkbuf
xbuf_250 clk250 c250 c250b vdd vss deser_1to4_clkbuf

* 1:2 on clk500, both halves change after clk500 rising
xlat_e1 aligned even_m c500b c500  vdd vss deser_1to4_latch
xlat_e2 even_m  even   c500  c500b vdd vss deser_1to4_latch
xlat_o1 aligned odd_m  c500  c500b vdd vss deser_1to4_latch
xlat_o2 odd_m   odd_s  c500b c500  vdd vss deser_1to4_latch
xlat_o3 odd_s   odd    c500  c500b vdd vss deser_1to4_latch

* 1:2 on clk250, all four outputs change after clk250 rising
xlat_q0a odd  q0_m c250  c250b vdd vss deser_1to4_latch
xlat_q0b q0_m q0_s c250b c250  vdd vss deser_1to4_latch
xlat_q0c q0_s q0   c250  c250b vdd vss deser_1to4_latch
xlat_q1a even q1_m c250  c250b vdd vss deser_1to4_latch
xlat_q1b q1_m q1_s c250b c250  vdd vss deser_1to4_latch
xlat_q1c q1_s q1   c250  c250b vdd vss deser_1to4_latch
xlat_q2a odd  q2_m c250b c250  vdd vss deser_1to4_latch
xlat_q2b q2_m q2   c250  c250b vdd vss deser_1to4_latch
xlat_q3a even q3_m c250b c250  vdd vss deser_1to4_latch
xlat_q3b q3_m q3   c250  c250b vdd vss deser_1to4_latch

* wire loads
xwire_c500    c500    vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ 3 fF, across five latches
xwire_c500b   c500b   vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ 3 fF, across five latches
xwire_c250    c250    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6  $ 5 fF, across ten latches
xwire_c250b   c250b   vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6  $ 5 fF, across ten latches
xwire_aligned aligned vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ 3 fF, retiming to the 1:2 stage
xwire_even    even    vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ 3 fF, 1:2 stage to two output paths
xwire_odd     odd     vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ 3 fF, 1:2 stage to two output paths
xwire_q0      q0      vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  $ 10 fF, about 60 um to the macro edge
xwire_q1      q1      vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  $ 10 fF, about 60 um to the macro edge
xwire_q2      q2      vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  $ 10 fF, about 60 um to the macro edge
xwire_q3      q3      vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  $ 10 fF, about 60 um to the macro edge
.ends deser_1to4
