* ============================================================================
* rx_term.sp  pads, ESD and 100 ohm input termination
* ============================================================================
.subckt rx_term pad_p pad_n inp inn vcm vdd vss

* ---------------------------------------------------------------- pads
xcpad_p pad_p vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                     $ 200 fF pad
xcpad_n pad_n vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                     $ 200 fF pad

* ---------------------------------------------------------------- ESD
* The kit's _esd diodes are used. The plain ones carry a series resistance
* below 1 nohm, and with the anode on a pad ngspice's operating point then
* loses about 7 uA per volt of pad voltage.
xesd_n_p vss   pad_p sky130_fd_pr__diode_pw2nd_05v5_esd area=32 perim=36       $ 16 x 2 um, about 46 fF
xesd_p_p pad_p vdd   sky130_fd_pr__diode_pd2nw_05v5_esd area=32 perim=36       $ 16 x 2 um, about 31 fF
xesd_n_n vss   pad_n sky130_fd_pr__diode_pw2nd_05v5_esd area=32 perim=36       $ 16 x 2 um, about 46 fF
xesd_p_n pad_n vdd   sky130_fd_pr__diode_pd2nw_05v5_esd area=32 perim=36       $ 16 x 2 um, about 31 fF

* ---------------------------------------------------------------- pad to termination
rroute_p pad_p inp sky130_fd_pr__res_generic_m3 w=4 l=40                       $ 40 um of 4 um metal3, 0.5 ohm
rroute_n pad_n inn sky130_fd_pr__res_generic_m3 w=4 l=40                       $ 40 um of 4 um metal3, 0.5 ohm

* ---------------------------------------------------------------- termination
* Each side is four 200 ohm units in parallel. The head of one 5.73 um unit
* is already about 59 ohm, so a single 50 ohm unit cannot be drawn.
xterm_p inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25 mult=4 m=4        $ 50.0 ohm at tt, heads included
xterm_n inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25 mult=4 m=4        $ 50.0 ohm at tt, heads included

* ---------------------------------------------------------------- common-mode divider
xdiv1 vdd  mid1 vss sky130_fd_pr__res_high_po w=1.41 l=27                      $ equal units, 6.5 kohm, 55 uA string
xdiv2 mid1 vcm  vss sky130_fd_pr__res_high_po w=1.41 l=27                      $ equal units, 6.5 kohm, 55 uA string
xdiv3 vcm  mid3 vss sky130_fd_pr__res_high_po w=1.41 l=27                      $ equal units, 6.5 kohm, 55 uA string
xdiv4 mid3 mid4 vss sky130_fd_pr__res_high_po w=1.41 l=27                      $ equal units, 6.5 kohm, 55 uA string
xdiv5 mid4 vss  vss sky130_fd_pr__res_high_po w=1.41 l=27                      $ equal units, 6.5 kohm, 55 uA string
xdecouple_vcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                 $ 2 pF
.ends rx_term
