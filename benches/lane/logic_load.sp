* ============================================================================
* logic_load.sp  input stages of the logic's flops as macro loads
* ============================================================================

* Devices and sizes are those of sky130_fd_sc_hd__dfxtp_1 in the kit's
* standard-cell netlist. Each input drives the first stage of the cell, and
* that stage's output carries the gates it drives inside the cell.

* data pin: X5 and X21 into the master's input node
.subckt logic_d_load d vdd vss
xp a d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xn a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* transmission gate X4 and X17 seen from their source side
xwire_a a vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2 fF, X4 and X17 junctions and local route
.ends logic_d_load

* clock pin: X18 and X19, then X16 and X20, which drive the four clocked
* transmission gates
.subckt logic_clk_load clk vdd vss
xp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
xn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xp2 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
xn2 clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xwire_clkb clkb vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ 4 fF, gates of X2 X3 X12 X17 and route
xwire_clkd clkd vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ 4 fF, gates of X0 X4 X13 X15 and route
.ends logic_clk_load
