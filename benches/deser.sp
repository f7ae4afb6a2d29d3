deser: clock divider and four deserialisers on known streams
* ============================================================================
* deser.sp  word order and latency of the deserialisers
* ============================================================================

* ----------------------------------------------------------------------------
* settings
* ----------------------------------------------------------------------------
* tdec is the delay from a slicer clock's rising edge to a new decision.
* With glitch=1 each stream also shows a wrong value from tglitch to tdec
* after its clock when the bit does not change, as the speculative mux does
* when its select has flipped. shift moves the edge clocks and both edge
* streams against clk0 (15.625 ps a code).
.param tdec=330p tglitch=60p glitch=0 tedge=30p shift=0
.param tstart=1n trelease=6.3n tstop=60n
.param phase_data_even=0 phase_edge_even={250p+shift}
.param phase_data_odd=500p phase_edge_odd={750p+shift}
.csparam tdec={tdec}
.csparam phase_data_even={phase_data_even}
.csparam phase_edge_even={phase_edge_even}
.csparam phase_data_odd={phase_data_odd}
.csparam phase_edge_odd={phase_edge_odd}

* ----------------------------------------------------------------------------
* bench gates
* ----------------------------------------------------------------------------
.subckt deser_bench_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pair
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pair
.ends deser_bench_inv

* like the slicer pair's decision driver
.subckt deser_bench_dec a y vdd vss
xinv a mid vdd vss deser_bench_inv
xmp y mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the slicer pair's output driver
xmn y mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the slicer pair's output driver
.ends deser_bench_dec

* as the deserialiser clock driver of cml2cmos
.subckt deser_bench_clk a y vdd vss
xmp1 mid a   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ as xpred_p
xmn1 mid a   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xpred_n
xmp2 y   mid vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ as xoutd_p
xmn2 y   mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xoutd_n
.ends deser_bench_clk

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vbench vdd_bench 0 {vdd}
vdes   vdd_des   0 {vdd}
vdiv   vdd_div   0 {vdd}
vgnd   vss       0 0

* ----------------------------------------------------------------------------
* clocks and reset
* ----------------------------------------------------------------------------
vsrc_clk0   src_clk0   vss pulse(0 {vdd} {tstart}      30p 30p 470p 1n)
vsrc_clk180 src_clk180 vss pulse(0 {vdd} {tstart+500p} 30p 30p 470p 1n)
vsrc_clk90  src_clk90  vss pulse(0 {vdd} {tstart+phase_edge_even} 30p 30p 470p 1n)
vsrc_clk270 src_clk270 vss pulse(0 {vdd} {tstart+phase_edge_odd}  30p 30p 470p 1n)
vsrc_rst    src_rst    vss pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
xdrv_clk0   src_clk0   clk0_deser   vdd_bench vss deser_bench_clk
xdrv_clk180 src_clk180 clk180_deser vdd_bench vss deser_bench_clk
xdrv_clk90  src_clk90  clk90_deser  vdd_bench vss deser_bench_clk
xdrv_clk270 src_clk270 clk270_deser vdd_bench vss deser_bench_clk
xdrv_rst0   src_rst    rst_b        vdd_bench vss deser_bench_inv
xdrv_rst1   rst_b      rst_div      vdd_bench vss deser_bench_inv

* ----------------------------------------------------------------------------
* decision streams
* ----------------------------------------------------------------------------
* PRBS4 serial bits 100010011010111 dealt out as d0 e0 d1 e1 ..., so every
* word is sixteen running bits of the one sequence
vsrc_data_even src_data_even vss pwl(0 {vdd*0}
+ {0n+tglitch} {vdd*0} {0n+tglitch+tedge} {vdd*0} {0n+tdec} {vdd*0} {0n+tdec+tedge} {vdd*1}
+ {1n+tglitch} {vdd*1} {1n+tglitch+tedge} {vdd*(1-glitch)} {1n+tdec} {vdd*(1-glitch)} {1n+tdec+tedge} {vdd*1}
+ {2n+tglitch} {vdd*1} {2n+tglitch+tedge} {vdd*(1-glitch)} {2n+tdec} {vdd*(1-glitch)} {2n+tdec+tedge} {vdd*1}
+ {3n+tglitch} {vdd*1} {3n+tglitch+tedge} {vdd*(1-glitch)} {3n+tdec} {vdd*(1-glitch)} {3n+tdec+tedge} {vdd*1}
+ {4n+tglitch} {vdd*1} {4n+tglitch+tedge} {vdd*1} {4n+tdec} {vdd*1} {4n+tdec+tedge} {vdd*0}
+ {5n+tglitch} {vdd*0} {5n+tglitch+tedge} {vdd*glitch} {5n+tdec} {vdd*glitch} {5n+tdec+tedge} {vdd*0}
+ {6n+tglitch} {vdd*0} {6n+tglitch+tedge} {vdd*glitch} {6n+tdec} {vdd*glitch} {6n+tdec+tedge} {vdd*0}
+ {7n+tglitch} {vdd*0} {7n+tglitch+tedge} {vdd*0} {7n+tdec} {vdd*0} {7n+tdec+tedge} {vdd*1}
+ {8n+tglitch} {vdd*1} {8n+tglitch+tedge} {vdd*1} {8n+tdec} {vdd*1} {8n+tdec+tedge} {vdd*0}
+ {9n+tglitch} {vdd*0} {9n+tglitch+tedge} {vdd*glitch} {9n+tdec} {vdd*glitch} {9n+tdec+tedge} {vdd*0}
+ {10n+tglitch} {vdd*0} {10n+tglitch+tedge} {vdd*0} {10n+tdec} {vdd*0} {10n+tdec+tedge} {vdd*1}
+ {11n+tglitch} {vdd*1} {11n+tglitch+tedge} {vdd*(1-glitch)} {11n+tdec} {vdd*(1-glitch)} {11n+tdec+tedge} {vdd*1}
+ {12n+tglitch} {vdd*1} {12n+tglitch+tedge} {vdd*1} {12n+tdec} {vdd*1} {12n+tdec+tedge} {vdd*0}
+ {13n+tglitch} {vdd*0} {13n+tglitch+tedge} {vdd*0} {13n+tdec} {vdd*0} {13n+tdec+tedge} {vdd*1}
+ {14n+tglitch} {vdd*1} {14n+tglitch+tedge} {vdd*1} {14n+tdec} {vdd*1} {14n+tdec+tedge} {vdd*0}
+ 15n {vdd*0}
+ ) r=0 td={tstart+phase_data_even}
vsrc_edge_even src_edge_even vss pwl(0 {vdd*1}
+ {0n+tglitch} {vdd*1} {0n+tglitch+tedge} {vdd*1} {0n+tdec} {vdd*1} {0n+tdec+tedge} {vdd*0}
+ {1n+tglitch} {vdd*0} {1n+tglitch+tedge} {vdd*glitch} {1n+tdec} {vdd*glitch} {1n+tdec+tedge} {vdd*0}
+ {2n+tglitch} {vdd*0} {2n+tglitch+tedge} {vdd*glitch} {2n+tdec} {vdd*glitch} {2n+tdec+tedge} {vdd*0}
+ {3n+tglitch} {vdd*0} {3n+tglitch+tedge} {vdd*0} {3n+tdec} {vdd*0} {3n+tdec+tedge} {vdd*1}
+ {4n+tglitch} {vdd*1} {4n+tglitch+tedge} {vdd*1} {4n+tdec} {vdd*1} {4n+tdec+tedge} {vdd*0}
+ {5n+tglitch} {vdd*0} {5n+tglitch+tedge} {vdd*glitch} {5n+tdec} {vdd*glitch} {5n+tdec+tedge} {vdd*0}
+ {6n+tglitch} {vdd*0} {6n+tglitch+tedge} {vdd*0} {6n+tdec} {vdd*0} {6n+tdec+tedge} {vdd*1}
+ {7n+tglitch} {vdd*1} {7n+tglitch+tedge} {vdd*(1-glitch)} {7n+tdec} {vdd*(1-glitch)} {7n+tdec+tedge} {vdd*1}
+ {8n+tglitch} {vdd*1} {8n+tglitch+tedge} {vdd*1} {8n+tdec} {vdd*1} {8n+tdec+tedge} {vdd*0}
+ {9n+tglitch} {vdd*0} {9n+tglitch+tedge} {vdd*0} {9n+tdec} {vdd*0} {9n+tdec+tedge} {vdd*1}
+ {10n+tglitch} {vdd*1} {10n+tglitch+tedge} {vdd*1} {10n+tdec} {vdd*1} {10n+tdec+tedge} {vdd*0}
+ {11n+tglitch} {vdd*0} {11n+tglitch+tedge} {vdd*0} {11n+tdec} {vdd*0} {11n+tdec+tedge} {vdd*1}
+ {12n+tglitch} {vdd*1} {12n+tglitch+tedge} {vdd*(1-glitch)} {12n+tdec} {vdd*(1-glitch)} {12n+tdec+tedge} {vdd*1}
+ {13n+tglitch} {vdd*1} {13n+tglitch+tedge} {vdd*(1-glitch)} {13n+tdec} {vdd*(1-glitch)} {13n+tdec+tedge} {vdd*1}
+ {14n+tglitch} {vdd*1} {14n+tglitch+tedge} {vdd*(1-glitch)} {14n+tdec} {vdd*(1-glitch)} {14n+tdec+tedge} {vdd*1}
+ 15n {vdd*1}
+ ) r=0 td={tstart+phase_edge_even}
vsrc_data_odd src_data_odd vss pwl(0 {vdd*1}
+ {0n+tglitch} {vdd*1} {0n+tglitch+tedge} {vdd*1} {0n+tdec} {vdd*1} {0n+tdec+tedge} {vdd*0}
+ {1n+tglitch} {vdd*0} {1n+tglitch+tedge} {vdd*glitch} {1n+tdec} {vdd*glitch} {1n+tdec+tedge} {vdd*0}
+ {2n+tglitch} {vdd*0} {2n+tglitch+tedge} {vdd*0} {2n+tdec} {vdd*0} {2n+tdec+tedge} {vdd*1}
+ {3n+tglitch} {vdd*1} {3n+tglitch+tedge} {vdd*(1-glitch)} {3n+tdec} {vdd*(1-glitch)} {3n+tdec+tedge} {vdd*1}
+ {4n+tglitch} {vdd*1} {4n+tglitch+tedge} {vdd*1} {4n+tdec} {vdd*1} {4n+tdec+tedge} {vdd*0}
+ {5n+tglitch} {vdd*0} {5n+tglitch+tedge} {vdd*0} {5n+tdec} {vdd*0} {5n+tdec+tedge} {vdd*1}
+ {6n+tglitch} {vdd*1} {6n+tglitch+tedge} {vdd*1} {6n+tdec} {vdd*1} {6n+tdec+tedge} {vdd*0}
+ {7n+tglitch} {vdd*0} {7n+tglitch+tedge} {vdd*0} {7n+tdec} {vdd*0} {7n+tdec+tedge} {vdd*1}
+ {8n+tglitch} {vdd*1} {8n+tglitch+tedge} {vdd*(1-glitch)} {8n+tdec} {vdd*(1-glitch)} {8n+tdec+tedge} {vdd*1}
+ {9n+tglitch} {vdd*1} {9n+tglitch+tedge} {vdd*(1-glitch)} {9n+tdec} {vdd*(1-glitch)} {9n+tdec+tedge} {vdd*1}
+ {10n+tglitch} {vdd*1} {10n+tglitch+tedge} {vdd*(1-glitch)} {10n+tdec} {vdd*(1-glitch)} {10n+tdec+tedge} {vdd*1}
+ {11n+tglitch} {vdd*1} {11n+tglitch+tedge} {vdd*1} {11n+tdec} {vdd*1} {11n+tdec+tedge} {vdd*0}
+ {12n+tglitch} {vdd*0} {12n+tglitch+tedge} {vdd*glitch} {12n+tdec} {vdd*glitch} {12n+tdec+tedge} {vdd*0}
+ {13n+tglitch} {vdd*0} {13n+tglitch+tedge} {vdd*glitch} {13n+tdec} {vdd*glitch} {13n+tdec+tedge} {vdd*0}
+ {14n+tglitch} {vdd*0} {14n+tglitch+tedge} {vdd*0} {14n+tdec} {vdd*0} {14n+tdec+tedge} {vdd*1}
+ 15n {vdd*1}
+ ) r=0 td={tstart+phase_data_odd}
vsrc_edge_odd src_edge_odd vss pwl(0 {vdd*1}
+ {0n+tglitch} {vdd*1} {0n+tglitch+tedge} {vdd*1} {0n+tdec} {vdd*1} {0n+tdec+tedge} {vdd*0}
+ {1n+tglitch} {vdd*0} {1n+tglitch+tedge} {vdd*0} {1n+tdec} {vdd*0} {1n+tdec+tedge} {vdd*1}
+ {2n+tglitch} {vdd*1} {2n+tglitch+tedge} {vdd*1} {2n+tdec} {vdd*1} {2n+tdec+tedge} {vdd*0}
+ {3n+tglitch} {vdd*0} {3n+tglitch+tedge} {vdd*0} {3n+tdec} {vdd*0} {3n+tdec+tedge} {vdd*1}
+ {4n+tglitch} {vdd*1} {4n+tglitch+tedge} {vdd*(1-glitch)} {4n+tdec} {vdd*(1-glitch)} {4n+tdec+tedge} {vdd*1}
+ {5n+tglitch} {vdd*1} {5n+tglitch+tedge} {vdd*(1-glitch)} {5n+tdec} {vdd*(1-glitch)} {5n+tdec+tedge} {vdd*1}
+ {6n+tglitch} {vdd*1} {6n+tglitch+tedge} {vdd*(1-glitch)} {6n+tdec} {vdd*(1-glitch)} {6n+tdec+tedge} {vdd*1}
+ {7n+tglitch} {vdd*1} {7n+tglitch+tedge} {vdd*1} {7n+tdec} {vdd*1} {7n+tdec+tedge} {vdd*0}
+ {8n+tglitch} {vdd*0} {8n+tglitch+tedge} {vdd*glitch} {8n+tdec} {vdd*glitch} {8n+tdec+tedge} {vdd*0}
+ {9n+tglitch} {vdd*0} {9n+tglitch+tedge} {vdd*glitch} {9n+tdec} {vdd*glitch} {9n+tdec+tedge} {vdd*0}
+ {10n+tglitch} {vdd*0} {10n+tglitch+tedge} {vdd*0} {10n+tdec} {vdd*0} {10n+tdec+tedge} {vdd*1}
+ {11n+tglitch} {vdd*1} {11n+tglitch+tedge} {vdd*1} {11n+tdec} {vdd*1} {11n+tdec+tedge} {vdd*0}
+ {12n+tglitch} {vdd*0} {12n+tglitch+tedge} {vdd*glitch} {12n+tdec} {vdd*glitch} {12n+tdec+tedge} {vdd*0}
+ {13n+tglitch} {vdd*0} {13n+tglitch+tedge} {vdd*0} {13n+tdec} {vdd*0} {13n+tdec+tedge} {vdd*1}
+ {14n+tglitch} {vdd*1} {14n+tglitch+tedge} {vdd*(1-glitch)} {14n+tdec} {vdd*(1-glitch)} {14n+tdec+tedge} {vdd*1}
+ 15n {vdd*1}
+ ) r=0 td={tstart+phase_edge_odd}

xdrv_data_even src_data_even dec_data_even vdd_bench vss deser_bench_dec
xdrv_edge_even src_edge_even dec_edge_even vdd_bench vss deser_bench_dec
xdrv_data_odd  src_data_odd  dec_data_odd  vdd_bench vss deser_bench_dec
xdrv_edge_odd  src_edge_odd  dec_edge_odd  vdd_bench vss deser_bench_dec

* ----------------------------------------------------------------------------
* divider and deserialisers as wired in the lane
* ----------------------------------------------------------------------------
xdiv clk180_deser rst_div clk500 clk250 vdd_div vss clk_div
xdes_data_even dec_data_even clk180_deser clk0_deser clk0_deser clk180_deser
+ clk0_deser clk180_deser clk500 clk250
+ q_data_even_0 q_data_even_1 q_data_even_2 q_data_even_3 vdd_des vss deser_1to4
xdes_edge_even dec_edge_even clk270_deser clk90_deser clk0_deser clk180_deser
+ clk0_deser clk180_deser clk500 clk250
+ q_edge_even_0 q_edge_even_1 q_edge_even_2 q_edge_even_3 vdd_des vss deser_1to4
xdes_data_odd dec_data_odd clk0_deser clk180_deser vdd_des vss
+ clk0_deser clk180_deser clk500 clk250
+ q_data_odd_0 q_data_odd_1 q_data_odd_2 q_data_odd_3 vdd_des vss deser_1to4
xdes_edge_odd dec_edge_odd clk90_deser clk270_deser vdd_des vss
+ clk0_deser clk180_deser clk500 clk250
+ q_edge_odd_0 q_edge_odd_1 q_edge_odd_2 q_edge_odd_3 vdd_des vss deser_1to4

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* lane routes
xwire_clk0_deser   clk0_deser    vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6  $ 45 fF
xwire_clk180_deser clk180_deser  vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6  $ 45 fF
xwire_clk90_deser  clk90_deser   vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2  $ 57 fF, with the lane's balance
xwire_clk270_deser clk270_deser  vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2  $ 57 fF, with the lane's balance
xwire_clk500       clk500        vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7  $ 30 fF
xwire_clk250       clk250        vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3  $ 40 fF
xwire_data_even    dec_data_even vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0  $ 20 fF
xwire_data_odd     dec_data_odd  vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0  $ 20 fF
xwire_edge_even    dec_edge_even vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  $ 10 fF
xwire_edge_odd     dec_edge_odd  vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  $ 10 fF

* logic inputs
xlogic_clk250 clk250 logic_clk vdd_bench vss deser_bench_inv
xlogic_de0 q_data_even_0 nde0 vdd_bench vss deser_bench_inv
xlogic_de1 q_data_even_1 nde1 vdd_bench vss deser_bench_inv
xlogic_de2 q_data_even_2 nde2 vdd_bench vss deser_bench_inv
xlogic_de3 q_data_even_3 nde3 vdd_bench vss deser_bench_inv
xlogic_ee0 q_edge_even_0 nee0 vdd_bench vss deser_bench_inv
xlogic_ee1 q_edge_even_1 nee1 vdd_bench vss deser_bench_inv
xlogic_ee2 q_edge_even_2 nee2 vdd_bench vss deser_bench_inv
xlogic_ee3 q_edge_even_3 nee3 vdd_bench vss deser_bench_inv
xlogic_do0 q_data_odd_0  ndo0 vdd_bench vss deser_bench_inv
xlogic_do1 q_data_odd_1  ndo1 vdd_bench vss deser_bench_inv
xlogic_do2 q_data_odd_2  ndo2 vdd_bench vss deser_bench_inv
xlogic_do3 q_data_odd_3  ndo3 vdd_bench vss deser_bench_inv
xlogic_eo0 q_edge_odd_0  neo0 vdd_bench vss deser_bench_inv
xlogic_eo1 q_edge_odd_1  neo1 vdd_bench vss deser_bench_inv
xlogic_eo2 q_edge_odd_2  neo2 vdd_bench vss deser_bench_inv
xlogic_eo3 q_edge_odd_3  neo3 vdd_bench vss deser_bench_inv

* ----------------------------------------------------------------------------
* run and check
* ----------------------------------------------------------------------------
.save v(vdd_des) v(clk0_deser) v(clk180_deser) v(clk500) v(clk250) v(rst_div)
+ v(dec_data_even) v(dec_edge_even) v(dec_data_odd) v(dec_edge_odd)
+ v(q_data_even_0) v(q_data_even_1) v(q_data_even_2) v(q_data_even_3)
+ v(q_edge_even_0) v(q_edge_even_1) v(q_edge_even_2) v(q_edge_even_3)
+ v(q_data_odd_0) v(q_data_odd_1) v(q_data_odd_2) v(q_data_odd_3)
+ v(q_edge_odd_0) v(q_edge_odd_1) v(q_edge_odd_2) v(q_edge_odd_3)
+ i(vdes) i(vdiv)
.tran 20p {tstop}

.control
run

* power over ten words once the divider runs
let vsupply = vecmax(v(vdd_des))
let vhalf = 0.5*vsupply
meas tran ides avg i(vdes) from=20n to=60n
meas tran idiv avg i(vdiv) from=20n to=60n
let power_deser_uw = -1e6*vsupply*ides/4
let power_div_uw = -1e6*vsupply*idiv
echo "power_deser_uw = $&power_deser_uw"
echo "power_div_uw = $&power_div_uw"

* clock edges: clk0 rising edge k at clk0_first + k ns
meas tran clk0_first when v(clk0_deser)=$&vhalf rise=1
meas tran read_first when v(clk250)=$&vhalf fall=3
meas tran rise_first when v(clk250)=$&vhalf rise=3
let from_fall = read_first - clk0_first - 500p
let clk180_to_clk250_ps = 1e12*(from_fall - floor(from_fall/1n)*1n)
echo "clk180_to_clk250_ps = $&clk180_to_clk250_ps"
meas tran dec_first when v(dec_data_odd)=$&vhalf cross=3
let clk_to_dec_ps = 1e12*(dec_first - clk0_first - floor((dec_first - clk0_first)/1n)*1n) - 500
echo "clk_to_dec_ps = $&clk_to_dec_ps"

* The linearised plot does not carry the scalars over, so they go by value.
set vhalf_value = $&vhalf
set clk0_value = $&clk0_first
set read_value = $&read_first
set rise_value = $&rise_first
linearize
let vhalf = $vhalf_value
let clk0_first = $clk0_value
let read_first = $read_value
let rise_first = $rise_value
let step = time[1] - time[0]
let last = length(time) - 1
let words = floor((time[last] - read_first - 0.5n)/4n) + 1

* Each read is compared with the decisions on the input nets, taken 200 ps
* after they settle. Word bit j of stream s read after clk0 falling edge n
* is the decision of clk0 rising edge n - latency + j.
let bit_errors = 9999
let best_latency = -1
let matches = 0
let latency = 4
while latency le 10
  let errors = 0
  foreach s data_even edge_even data_odd edge_odd
    let input = v(dec_{$s})
    let phase = phase_{$s}
    let stream_errors = 0
    let w = 0
    while w lt words
      let t_read = read_first + w*4n
      let edge = floor((t_read - clk0_first - 500p)/1n)
      foreach j 0 1 2 3
        let output = v(q_{$s}_{$j})
        let t_ref = clk0_first + (edge - latency + $j)*1n + phase + tdec + 200p
        let got = output[floor((t_read - time[0])/step + 0.5)] gt vhalf
        let want = input[floor((t_ref - time[0])/step + 0.5)] gt vhalf
        let stream_errors = stream_errors + (got ne want)
      end
      let w = w + 1
    end
    if latency eq 7
      echo "errors_{$s} = $&stream_errors"
    end
    let errors = errors + stream_errors
  end
  if latency eq 7
    let bit_errors = errors
  end
  if errors eq 0
    let best_latency = latency
    let matches = matches + 1
  end
  let latency = latency + 1
end
if matches ne 1
  let best_latency = -1
end
if words lt 8
  let bit_errors = 9999
end
let bits_checked = 16*words
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&bit_errors"
echo "latency_clk0_edges = $&best_latency"

* q settling: the shortest delay after clk250 rising, in steps of 200 ps,
* from which every q bit keeps its read value
let q_settle_ps = 9999
let settled = 1
let offset = 1300p
while offset gt 200p
  let changes = 0
  foreach s data_even edge_even data_odd edge_odd
    foreach j 0 1 2 3
      let output = v(q_{$s}_{$j})
      let w = 0
      while w lt words
        let at_read = output[floor((read_first + w*4n - time[0])/step + 0.5)] gt vhalf
        let at_offset = output[floor((rise_first + w*4n + offset - time[0])/step + 0.5)] gt vhalf
        let changes = changes + (at_read ne at_offset)
        let w = w + 1
      end
    end
  end
  if changes + 1 - settled eq 0
    let q_settle_ps = 1e12*offset
  else
    let settled = 0
  end
  let offset = offset - 200p
end
echo "q_settle_ps = $&q_settle_ps"
.endc
.end
