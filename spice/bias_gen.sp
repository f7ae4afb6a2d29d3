* ============================================================================
* bias_gen.sp  constant-gm and mixer references with mirrors
* ============================================================================
.subckt bias_gen ibias_ctle ibias_pi0 ibias_pi1 ibias_dac0 ibias_dac1 ibias_dac2 ibias_dac3 vdd vss

* ---------------------------------------------------------------- core
* The core NMOS run at the current density of the CTLE input pair (5.6 uA per
* square), so their gm tracks the pair's and gm*R_L holds over the corners.
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=4 ad=2.088 as=2.088 pd=14.98 ps=14.98                      $ 10 uA at the pair's density, long for matching
xmn2 pb nb ns  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=4 ad=2.088 as=2.088 pd=14.98 ps=14.98 mult=4 m=4           $ K = 4, each unit as xmn1
xrs  ns vss vss    sky130_fd_pr__res_high_po   w=1.41 l=40.9                                                     $ 20 uA per output at tt
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8     w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58                          $ long for matching and output resistance
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8     w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58                          $ long for matching and output resistance

* ---------------------------------------------------------------- start-up
* st is pulled up while the core carries no current, and xms3 then pulls pb
* down until the core conducts and xms2 takes st back to vss.
xms1 st  vss vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ 0.5 uA pull-up, well below xms2
xms2 st  nb  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=4 ad=2.088 as=2.088 pd=14.98 ps=14.98                    $ copy of xmn1, sinks 10 uA
xms3 pb  st  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ kick only, off in operation

* ---------------------------------------------------------------- mixer reference
* The mixers' swing is their current times a res_high_po load, so their
* current is a fixed share of vdd across a res_high_po replica rather than a
* constant gm, which falls by a third at ss and -40 C.
xdiv_top vdd   vref  vss sky130_fd_pr__res_high_po w=0.35 l=42                                                      $ about 42 kohm
xdiv_bot vref  vss   vss sky130_fd_pr__res_high_po w=0.35 l=10                                                      $ about 10 kohm, vref near 0.35 V
xrep     src   vss   vss sky130_fd_pr__res_high_po w=1    l=52                                                      $ replica, 20 uA at tt
xmr      pr    pr    vdd vdd sky130_fd_pr__pfet_01v8     w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2       $ as the output mirrors
xpass    pr    amp   src vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58                $ weak inversion, so amp sits near aref and the offset is small

* amplifier holding src at vref, its tail a copy of the core
xamp_tail atail pb    vdd   vdd sky130_fd_pr__pfet_01v8     w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58            $ 10 uA
xamp_ref  aref  vref  atail vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58             $ PMOS inputs at 0.25 V
xamp_fb   amp   src   atail vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58             $ as xamp_ref
xamp_la   aref  aref  vss   vss sky130_fd_pr__nfet_01v8     w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58             $ mirror load
xamp_lb   amp   aref  vss   vss sky130_fd_pr__nfet_01v8     w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58             $ mirror load
xcomp     amp   vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                         $ 0.8 pF, dominant pole of the loop
xdecouple_pr pr vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                         $ 0.2 pF, keeps pr on vdd

* ---------------------------------------------------------------- outputs
xmo0 ibias_ctle pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2          $ twice the core, 20 uA
xmo1 ibias_pi0  pr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2          $ copy of xmr, 20 uA
xmo2 ibias_pi1  pr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2          $ copy of xmr, 20 uA
xmo3 ibias_dac0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2          $ twice the core, 20 uA
xmo4 ibias_dac1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2          $ twice the core, 20 uA
xmo5 ibias_dac2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2          $ twice the core, 20 uA
xmo6 ibias_dac3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2          $ twice the core, 20 uA

* ---------------------------------------------------------------- decoupling and wire loads
xdecouple_pb pb vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                          $ 0.8 pF, keeps pb on vdd
xwire_nb     nb vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6                                                        $ 6 fF, core to start-up
xwire_pb     pb vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0                                                        $ 20 fF, gate line past seven mirrors
.ends bias_gen
