* ============================================================================
* slicer_pair.sp  speculative StrongARM slicer pair with trim DACs
* ============================================================================

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------
.subckt slicer_pair_inv a y vdd vss params: wn=0.42 wp=0.84
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ twice the NMOS by default, mid-rail trip point
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ minimum by default
.ends slicer_pair_inv

* ----------------------------------------------------------------------------
* StrongARM slicer with trim DAC and output latch
* ----------------------------------------------------------------------------
* The threshold is set by a second, smaller input pair on the same tail. Its
* gates hang on two resistors from the node top, which the pair's servo holds
* so that the mean of the two gates sits on the input common mode. The DAC
* sinks c units from trim_p and 63-c units from trim_n, so code 63 pulls
* trim_p lowest and gives the most positive threshold.
.subckt slicer_pair_strongarm inp inn clk c0 c1 c2 c3 c4 c5 vbn top q qb vdd vss

* input pairs and tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                 $ evaluation current, 3 um for integration gain
xin_p di_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58             $ 1.8 um2 for 5.8 mV pair sigma
xin_n di_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58             $ 1.8 um2 for 5.8 mV pair sigma
xtrim_p di_n trim_p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ a third of the input width, so the trim gates need half the swing
xtrim_n di_p trim_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ a third of the input width, so the trim gates need half the swing

* kickback neutralisation
* A falling drain pulls its input device's gate through Cgd, and the other
* slicer of the pair shares that input, so one slicer's decision moved the
* other's threshold by up to 10 mV. Each drain also pulls the opposite input
* through a device with source and drain tied, whose capacitance follows
* Cgd from saturation into triode, so the kick reaches both inputs alike.
xneut_p di_n inn di_n vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.3 ad=0.638 as=0.638 pd=5.02 ps=5.02        $ width from bench runs, leaves 1.2 mV of cross kick
xneut_n di_p inp di_p vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.3 ad=0.638 as=0.638 pd=5.02 ps=5.02        $ width from bench runs, leaves 1.2 mV of cross kick

* regenerative latch
xlatch_n_n out_n out_p di_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ regeneration against the drawn out and di wiring
xlatch_n_p out_p out_n di_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ regeneration against the drawn out and di wiring
xlatch_p_n out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ regeneration with the NMOS pair, 3/4 of its width
xlatch_p_p out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ regeneration with the NMOS pair, 3/4 of its width

* precharge
* A half-finished reset leaves the last decision on the integrating nodes.
* With 0.84 um and 0.42 um devices here the threshold moved by 50 mV towards
* the previous decision.
xpre_di_n  di_n  clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                 $ complete reset at ss_hot with 10 fF of drawn wiring
xpre_di_p  di_p  clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                 $ complete reset at ss_hot with 10 fF of drawn wiring
xpre_out_n out_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58             $ 2 um left the drawn out_p 40 mV low at ss_hot, 4 um loaded the clock
xpre_out_p out_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58             $ 2 um left the drawn out_p 40 mV low at ss_hot, 4 um loaded the clock

* trim loads
* The hold capacitors return to top, so the gates follow it above the
* servo's bandwidth as well.
xload_p top trim_p vss sky130_fd_pr__res_high_po w=0.35 l=12                                                $ 12.3 kohm, 5.6 mV a unit at tt
xload_n top trim_n vss sky130_fd_pr__res_high_po w=0.35 l=12                                                $ 12.3 kohm, 5.6 mV a unit at tt
xhold_p trim_p top sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                     $ 200 fF against kickback
xhold_n trim_n top sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                     $ 200 fF against kickback

* code inverters
xinv0 c0 c0b vdd vss slicer_pair_inv                                                                        $ minimum, static code
xinv1 c1 c1b vdd vss slicer_pair_inv                                                                        $ minimum, static code
xinv2 c2 c2b vdd vss slicer_pair_inv                                                                        $ minimum, static code
xinv3 c3 c3b vdd vss slicer_pair_inv                                                                        $ minimum, static code
xinv4 c4 c4b vdd vss slicer_pair_inv                                                                        $ minimum, static code
xinv5 c5 c5b vdd vss slicer_pair_inv                                                                        $ minimum, static code

* binary-weighted sources
xsrc0 s0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ unit of 0.45 uA, long for matching
xsrc1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ two units
xsrc2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ four units
xsrc3 s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ eight units
xsrc4 s4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ 16 units
xsrc5 s5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ 32 units

* steering
xsteer0_p trim_p c0  s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer0_n trim_n c0b s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer1_p trim_p c1  s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer1_n trim_n c1b s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer2_p trim_p c2  s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer2_n trim_n c2b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer3_p trim_p c3  s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer3_n trim_n c3b s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer4_p trim_p c4  s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer4_n trim_n c4b s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer5_p trim_p c5  s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code
xsteer5_n trim_n c5b s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch only, static code

* output latch
* The StrongARM nodes drive nothing but two equal inverters, which both start
* each evaluation from the same state. A gate whose load depends on the stored
* decision (a NAND input, or a PMOS with its drain on q) gave 34 to 66 mV of
* hysteresis here.
* Near threshold out_n and out_p fall together to about 0.82 V before one
* recovers (schematic with the drawn wiring, ss_hot), so the buffers switch at
* 0.78 V and set and reset no longer rise together. The PMOS stays at 3 um:
* at 1.5 um set rose too late on the drawn pair at ss_hot and q never settled,
* and a 0.42 um NMOS left set at 0.86 V into the next evaluation.
xbuf_n out_n set   vdd vss slicer_pair_inv wn=4 wp=3                                                        $ switches at 0.78 V at every corner
xbuf_p out_p reset vdd vss slicer_pair_inv wn=4 wp=3                                                        $ switches at 0.78 V at every corner
xinv_set   set   set_b   vdd vss slicer_pair_inv wn=1.5 wp=1.68                                             $ drives the q pull-up
xinv_reset reset reset_b vdd vss slicer_pair_inv wn=1.5 wp=1.68                                             $ drives the qb pull-up
xup_q    q  set_b   vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ q rising into the mux and 40 fF of drawn route
xup_qb   qb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ qb rising, as q
xdown_q  q  reset   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ q falling, one stage after out_p
xdown_qb qb set     vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ qb falling, one stage after out_n
xkeep_q  qb q  vdd vss slicer_pair_inv wn=0.42 wp=0.42                                                      $ weak, holds q while both inputs are low
xkeep_qb q  qb vdd vss slicer_pair_inv wn=0.42 wp=0.42                                                      $ weak, holds qb while both inputs are low
.ends slicer_pair_strongarm

* ----------------------------------------------------------------------------
* slicer pair
* ----------------------------------------------------------------------------
.subckt slicer_pair inp inn clk sel force_en force_val code_p0 code_p1 code_p2 code_p3 code_p4 code_p5
+ code_m0 code_m1 code_m2 code_m3 code_m4 code_m5 ibias_dac dec vdd vss

* DAC reference
xref ibias_dac ibias_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=44 m=44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 20 uA into 44 units, span +-122 mV at ff_cold
xdecouple ibias_dac vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                  $ 32 fF on the mirror gate

* slicers
xslicer_p inp inn clk code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 ibias_dac top hi hib vdd vss slicer_pair_strongarm  $ +h1 slicer
xslicer_m inp inn clk code_m0 code_m1 code_m2 code_m3 code_m4 code_m5 ibias_dac top lo lob vdd vss slicer_pair_strongarm  $ -h1 slicer

* trim reference servo
* The replica carries the mean load current of one trim gate plus its own
* divider's, so replica equals the mean of the trim gates when the servo
* balances the two dividers. Both dividers are alike, so their ratio drops
* out. The dividers bring both inputs of the amplifier down to 0.67 of the
* common mode, inside its input range at ss_hot.
xsense_p  inp       cm_tap    vss sky130_fd_pr__res_xhigh_po w=0.35 l=26                                     $ 192 kohm at tt, 181 to 199 over corners (kit model, ngspice op), 2.4 uA from the CTLE
xsense_n  inn       cm_tap    vss sky130_fd_pr__res_xhigh_po w=0.35 l=26                                     $ 192 kohm at tt, 181 to 199 over corners (kit model, ngspice op), 2.4 uA from the CTLE
xsense_lo cm_tap    vss       vss sky130_fd_pr__res_xhigh_po w=0.35 l=26                                     $ ratio 2/3
xrep_a    replica   rep_tap   vss sky130_fd_pr__res_xhigh_po w=0.35 l=26                                     $ as xsense_p
xrep_b    replica   rep_tap   vss sky130_fd_pr__res_xhigh_po w=0.35 l=26                                     $ as xsense_n
xrep_lo   rep_tap   vss       vss sky130_fd_pr__res_xhigh_po w=0.35 l=26                                     $ as xsense_lo
xrep_load_a top     replica   vss sky130_fd_pr__res_high_po w=0.35 l=12                                      $ as one trim load
xrep_load_b top     replica   vss sky130_fd_pr__res_high_po w=0.35 l=12                                      $ as one trim load
xrep_src  replica   ibias_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=52 m=52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 63 units less the divider's 4.9 uA

* amplifier, output low when the replica sits above the common mode
xamp_tail amp_s     ibias_dac vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=10 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 4.5 uA
xamp_in_r amp_d     rep_tap   amp_s vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 2 um2 for about 5 mV of servo offset
xamp_in_c amp_out   cm_tap    amp_s vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 2 um2 for about 5 mV of servo offset
xamp_ld_r amp_d     amp_d     vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ mirror, long for gain
xamp_ld_c amp_out   amp_d     vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ mirror, long for gain

* pass device and compensation
* At ff_cold with the common mode 50 mV high, top sits within about 55 mV
* of vdd, so the pass device is wide enough to carry 86 uA there in triode.
xpass     top       amp_out   vdd   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 86 uA at 55 mV
xmiller   top       amp_out   sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                          $ 0.45 pF, dominant pole at the amplifier
xdecouple_top top   vdd       sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                          $ 1 pF to vdd, so top follows the supply as the CTLE does

* select
xinv_force force_en force_enb vdd vss slicer_pair_inv                                                       $ static control
xpass_sel_n sel       force_enb pick vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sel path, wide for speed
xpass_sel_p sel       force_en  pick vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sel path, wide for speed
xpass_val_n force_val force_en  pick vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static path, minimum
xpass_val_p force_val force_enb pick vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static path, minimum
xinv_pick  pick  pickb vdd vss slicer_pair_inv wn=1.5 wp=3                                                  $ drives two pass gates
xinv_pick2 pickb pickt vdd vss slicer_pair_inv wn=3 wp=6                                                    $ drives two pass gates

* mux
xmux_hi_n hi pickt mux vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ passes the +h1 decision into 20 fF of drawn mux node
xmux_hi_p hi pickb mux vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ passes the +h1 decision into 20 fF of drawn mux node
xmux_lo_n lo pickb mux vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ passes the -h1 decision into 20 fF of drawn mux node
xmux_lo_p lo pickt mux vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ passes the -h1 decision into 20 fF of drawn mux node

* decision latch clock
* The latch closes about 200 ps after clk falls at ss_hot (105 ps at ff_cold),
* so a slicer that resolves late, a few mV from its threshold, still reaches
* dec. lo and hi hold until the slicers' next evaluation and sel until the
* other pair's next decision, so the mux output stays valid past that edge,
* and dec still settles well before the deserialiser's capture closes.
xdly_a clk       clk_dly_b  vdd vss slicer_pair_inv wn=0.42 wp=0.84                                            $ minimum, slow into xdly_cap
xdly_cap vss clk_dly_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98       $ gate as capacitor, about 5 fF above threshold, drawn beside xdly_a
xdly_b clk_dly_b clk_latch  vdd vss slicer_pair_inv wn=0.84 wp=1.68                                            $ sharp edges into the latch stack and keeper
xinv_clk clk_latch clkb_latch vdd vss slicer_pair_inv wn=1.68 wp=3.36                                          $ local clkb for the latch only, within 50 ps of clk_latch

* decision latch, transparent while clk_latch is high
* The mux output only drives the gates of a clocked inverter, so the slicer
* latch does not have to charge the storage node through two pass gates.
xlatch_p1 latch_p mux   vdd    vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ stacked, twice the NMOS
xlatch_p2 hold_b  clkb_latch latch_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stacked, twice the NMOS
xlatch_n2 hold_b  clk_latch  latch_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold_b and its 17 fF of drawn route fall within 150 ps (ss_hot)
xlatch_n1 latch_n mux   vss    vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ hold_b and its 17 fF of drawn route fall within 150 ps (ss_hot)
xkeep_p1 keep_p dec  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak keeper, on while clk_latch is low
xkeep_p2 hold_b clk_latch  keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, on while clk_latch is low
xkeep_n2 hold_b clkb_latch keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, on while clk_latch is low
xkeep_n1 keep_n dec  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak keeper, on while clk_latch is low
xdrv hold_b dec vdd vss slicer_pair_inv wn=3 wp=6                                                           $ 50 fF of route and pins
.ends slicer_pair
