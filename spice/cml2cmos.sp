* ============================================================================
* cml2cmos.sp  CML clock to CMOS clock buffer
* ============================================================================
.subckt cml2cmos inp inn out outd vdd vss

* ---------------------------------------------------------------- input coupling
* The CML clock is AC-coupled onto inverters biased at their own switching
* threshold, so the CMOS clock leaves at 50% duty whatever the CML common
* mode. The coupling needs about 10 ns of running clock after power-up to
* settle, and a step of one code moves the edges by up to 3 ps for about
* 2 ns while it recovers.
xcin_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                      $ 53 fF, about 6x the inverter gate
xcin_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                      $ as xcin_p
xrin_p gate_p bias vss sky130_fd_pr__res_high_po w=0.35 l=20                                              $ 20 kohm, 1.3 ns with xcin_p
xrin_n gate_n bias vss sky130_fd_pr__res_high_po w=0.35 l=20                                              $ as xrin_p

* The replica has exactly the widths of the input inverters, because the
* threshold of a narrow device moves with its width.
xref_p  bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58          $ copy of xin_pp
xref_n  bias bias vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58          $ copy of xin_pn
xcbias  bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                       $ 53 fF, quiet bias node

* ---------------------------------------------------------------- self-biased input stage
xin_pp stage_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ P/N 2.5 puts the threshold near mid-rail
xin_pn stage_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58      $ gain about 4 at 1 GHz into the next stage
xin_np stage_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ complement side, balances the CML load
xin_nn stage_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58      $ as xin_np
xdum_p dummy   stage_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58     $ gives stage_n the load of stage_p
xdum_n dummy   stage_n vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58     $ as xdum_p

* ---------------------------------------------------------------- restoring stage
xgain_p restored stage_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ same threshold as the input stage
xgain_n restored stage_p vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ as xgain_p

* ---------------------------------------------------------------- slicer clock driver
xpre_p  drive restored vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ fanout 4 into xout
xpre_n  drive restored vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ as xpre_p
xout_p  out   drive    vdd vdd sky130_fd_pr__pfet_01v8 w=10  l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 65 ps edges into a slicer pair and 15 fF of wire
xout_n  out   drive    vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ as xout_p

* ---------------------------------------------------------------- deserialiser clock driver
xpred_p drive_d restored vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58 $ as xpre_p
xpred_n drive_d restored vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 $ as xpre_n
xoutd_p outd    drive_d  vdd vdd sky130_fd_pr__pfet_01v8 w=10  l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ about 60 fF of latch clocks, divider and route
xoutd_n outd    drive_d  vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as xoutd_p
.ends cml2cmos
