* ============================================================================
* clk_div.sp  synchronous 1 GHz to 500 and 250 MHz divider
* ============================================================================

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------
.subckt clk_div_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for a mid-rail trip point
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
.ends clk_div_inv

* y = not((a1 and a2) or (b1 and b2)), an XOR when fed both polarities
.subckt clk_div_aoi22 a1 a2 b1 b2 y vdd vss
xpa1 pa  a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, twice the inverter PMOS
xpa2 pa  a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, twice the inverter PMOS
xpb1 y   b1 pa  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, twice the inverter PMOS
xpb2 y   b2 pa  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, twice the inverter PMOS
xna1 y   a1 na  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, twice the inverter NMOS
xna2 na  a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, twice the inverter NMOS
xnb1 y   b1 nb  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, twice the inverter NMOS
xnb2 nb  b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, twice the inverter NMOS
.ends clk_div_aoi22

* Static C2MOS latch with a NOR output stage, transparent while en is high.
* rst high forces q low in either phase.
.subckt clk_div_latch_r d q en enb rst vdd vss
xfp1 fp   d   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, as strong as the NMOS stack
xfp2 x    enb fp   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clock next to the storage node
xfn2 x    en  fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, clock next to the storage node
xfn1 fn   d   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xop1 op   rst vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, two in series
xop2 q    x   op   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, two in series
xon1 q    x   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xon2 q    rst vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xbp1 bp   q   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeper only
xbp2 x    en  bp   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeper only
xbn2 x    enb bn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeper only
xbn1 bn   q   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeper only
.ends clk_div_latch_r

* Output driver for one divided clock, about 150 ps later than its input
* at tt. The delay sits here rather than at the 1 GHz clock input, where it
* would switch twice as often.
.subckt clk_div_driver a y vdd vss
xdl0 a    dl_1 vdd vss clk_div_inv
xdl1 dl_1 dl_2 vdd vss clk_div_inv
xdl2 dl_2 dl_3 vdd vss clk_div_inv
xdl3 dl_3 dl_4 vdd vss clk_div_inv
xp1 mid dl_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a third of the last stage
xn1 mid dl_4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ a third of the last stage
xp2 y   mid  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 60 fF of route and clock pins in 70 ps
xn2 y   mid  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 60 fF of route and clock pins in 70 ps
.ends clk_div_driver

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------
* Ports: clk180 rst_div clk500 clk250 vdd vss
* Both counter bits are clocked by clk180 rising (clk0 falling), and the
* output drivers hold a short delay line, so that the deserialisers' 1:2
* stages sample their retimed streams in the middle of the bit. clk250
* switches when clk500 falls. rst_div high holds both bits low, and the
* first clk180 rising edge after its release raises clk500.
.subckt clk_div clk180 rst_div clk500 clk250 vdd vss

* local clock
xinv_ck0 clk180 ckb vdd vss clk_div_inv
xinv_ck1 ckb    ck  vdd vss clk_div_inv

* reset
xinv_rst0 rst_div rstb vdd vss clk_div_inv
xinv_rst1 rstb    rst  vdd vss clk_div_inv

* bit 0 toggles every cycle
xinv_b0  b0  b0n vdd vss clk_div_inv
xlat_b0m b0n b0m ckb ck  rst vdd vss clk_div_latch_r
xlat_b0s b0m b0  ck  ckb rst vdd vss clk_div_latch_r

* bit 1 toggles when bit 0 is high
xinv_b1  b1  b1n vdd vss clk_div_inv
xxor     b1  b0  b1n b0n next1 vdd vss clk_div_aoi22
xlat_b1m next1 b1m ckb ck rst vdd vss clk_div_latch_r
xlat_b1s b1m b1  ck  ckb rst vdd vss clk_div_latch_r

* outputs
xdrv_500 b0 clk500 vdd vss clk_div_driver
xdrv_250 b1 clk250 vdd vss clk_div_driver

* No wire loads here because the counter's nets are short. The routes of
* clk500 and clk250 are carried by the lane.
.ends clk_div
