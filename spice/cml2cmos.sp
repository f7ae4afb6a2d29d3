* ============================================================================
* cml2cmos.sp  differential CML-to-CMOS clock buffer
* ============================================================================
.subckt cml2cmos inp inn ibias rst out outb outd outdb vdd vss

* ---------------------------------------------------------------- gain stage
* The mixer's swing is smallest between the quadrants at ss_hot (0.28 Vppd at
* code 8), too little to switch the differential stage, so a resistor-loaded
* pair amplifies it first. Its tail comes from the mixer reference, so its swing
* holds over the corners as the mixer's does, and its output sits near the
* mixer's common mode.
xgain_tail  gain_tail ibias vss       vss sky130_fd_pr__nfet_01v8 w=20 l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 200 uA, as xtail
xgain_p     gain_n    inp   gain_tail vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ low gain, more leaves the duty-cycle loop short of range
xgain_n     gain_p    inn   gain_tail vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as xgain_p
xgain_load_p vdd gain_p vss sky130_fd_pr__res_high_po w=1 l=5                                                    $ 2 kohm with its head, 0.4 V swing
xgain_load_n vdd gain_n vss sky130_fd_pr__res_high_po w=1 l=5                                                    $ as xgain_load_p

* ---------------------------------------------------------------- differential stage
* One pair steers the tail, and each stage node is sourced by a PMOS copy of
* one side's current and sunk by an NMOS copy of the other's, so stage_p and
* stage_n swing rail to rail in opposite directions from the same crossing.
xtail   tail    ibias   vss  vss sky130_fd_pr__nfet_01v8 w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 200 uA, 10x the mixer's reference device
xpair_p drain_p gain_p  tail vss sky130_fd_pr__nfet_01v8 w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ large for matching, the crossing sets the duty cycle
xpair_n drain_n gain_n  tail vss sky130_fd_pr__nfet_01v8 w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xpair_p

* side currents
xdiode_p drain_p drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide, keeps the pair's drains high at ss
xdiode_n drain_n drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as xdiode_p
xsrc_p   stage_p drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ inp side's current into stage_p
xsrc_n   stage_n drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ inn side's current into stage_n
xcopy_p  sink_p  drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ inn side's current to the stage_p sink
xcopy_n  sink_n  drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ inp side's current to the stage_n sink
xmirror_p sink_p sink_p  vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ long, the stage's fall follows this copy
xmirror_n sink_n sink_n  vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ as xmirror_p
xsink_p  stage_p sink_p  vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ copy of xmirror_p
xsink_n  stage_n sink_n  vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ copy of xmirror_n

* ---------------------------------------------------------------- duty-cycle loop
* The mean levels of out and outb, amplified, steer a small pair on the
* stage's diode nodes. A long high phase of out draws more current from the
* inn side, which shortens it, so mismatch of the mixer and of this buffer is
* taken out of the difference between the two duty cycles. The 20 ns filter
* is the loop's dominant pole.
xsense_p  out    mean_p vss sky130_fd_pr__res_high_po w=0.35 l=100                                        $ about 100 kohm
xsense_n  outb   mean_n vss sky130_fd_pr__res_high_po w=0.35 l=100                                        $ as xsense_p
xhold_p   mean_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                 $ 206 fF, 20 ns with xsense_p
xhold_n   mean_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                 $ as xhold_p

* While rst is high the two mean levels and the two amplifier outputs are
* shorted, so the loop starts from zero correction. Static clocks (before the
* bench clock runs, or at a DC operating point) otherwise drive the filter to
* one rail, and the saturated trim pair holds the stage for 15 to 20 ns once
* the clock runs.
xequal_n  mean_p rst    mean_n vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 500 ohm at ss and -40 C, mean levels within 5 mV
xequal_p  mean_p rst_b  mean_n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ as xequal_n
xequal_g  gate_p rst_b  gate_n vdd sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ gates near 1.4 V, about 2 kohm against 50 kohm
xrst_p    rst_b  rst   vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_n    rst_b  rst   vss    vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* amplifier, gain of about 8
xamp_tail amp_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 40 uA
xamp_p    gate_n  mean_p amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold, the mean levels sit at vdd/2
xamp_n    gate_p  mean_n amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xamp_p
xload_p   vdd gate_p vss sky130_fd_pr__res_high_po w=0.35 l=25                                              $ about 25 kohm, 0.5 V below vdd
xload_n   vdd gate_n vss sky130_fd_pr__res_high_po w=0.35 l=25                                              $ as xload_p

* trim pair
xtrim_tail trim  ibias  vss  vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ 120 uA
xtrim_p   drain_n gate_p trim vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ small gates, the amplifier's pole stays near 300 MHz
xtrim_n   drain_p gate_n trim vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as xtrim_p

* ---------------------------------------------------------------- restoring inverters
xrest_pp rest_p stage_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ P/N 2.5 puts the threshold near mid-rail
xrest_pn rest_p stage_p vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ light on the stage node
xrest_np rest_n stage_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xrest_pp
xrest_nn rest_n stage_n vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xrest_pn

* The cross-coupled pair is a third of the restoring inverters, so it pulls
* the two sides into one crossing without holding a state against them.
xcross_pp rest_p rest_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcross_pn rest_p rest_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcross_np rest_n rest_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcross_nn rest_n rest_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- slicer clock drivers
* rest_n follows inp, so out is in phase with inp.
xpre_p   drive   rest_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ fanout 4 into xout
xpre_n   drive   rest_n vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as xpre_p
xout_p   out     drive  vdd vdd sky130_fd_pr__pfet_01v8 w=15  l=0.15 ad=4.35  as=4.35  pd=30.58 ps=30.58 $ 65 ps edges into a slicer pair and 15 fF of wire
xout_n   out     drive  vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as xout_p
xpreb_p  driveb  rest_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ as xpre_p
xpreb_n  driveb  rest_p vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as xpre_p
xoutb_p  outb    driveb vdd vdd sky130_fd_pr__pfet_01v8 w=15  l=0.15 ad=4.35  as=4.35  pd=30.58 ps=30.58 $ as xout_p
xoutb_n  outb    driveb vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as xout_p

* ---------------------------------------------------------------- deserialiser clock drivers
xpred_p  drived  rest_n  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58 $ as xpre_p
xpred_n  drived  rest_n  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 $ as xpre_p
xoutd_p  outd    drived  vdd vdd sky130_fd_pr__pfet_01v8 w=15  l=0.15 ad=4.35  as=4.35  pd=30.58 ps=30.58 $ about 60 fF of latch clocks, divider and route
xoutd_n  outd    drived  vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as xoutd_p
xpredb_p drivedb rest_p  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58 $ as xpre_p
xpredb_n drivedb rest_p  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 $ as xpre_p
xoutdb_p outdb   drivedb vdd vdd sky130_fd_pr__pfet_01v8 w=15  l=0.15 ad=4.35  as=4.35  pd=30.58 ps=30.58 $ as xoutd_p
xoutdb_n outdb   drivedb vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as xoutd_p

* ---------------------------------------------------------------- wire loads
xwire_stage_p stage_p vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2                                          $ 3 fF, stage to inverters
xwire_stage_n stage_n vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2                                          $ 3 fF, stage to inverters
xwire_rest_p  rest_p  vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2                                          $ 3 fF, to two drivers
xwire_rest_n  rest_n  vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2                                          $ 3 fF, to two drivers
.ends cml2cmos
