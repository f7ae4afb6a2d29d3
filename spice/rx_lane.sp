* ============================================================================
* rx_lane.sp  receiver lane from pads to deserialised words
* ============================================================================
.subckt rx_lane pad_p pad_n ck_ip ck_in ck_qp ck_qn rst_div cal_short force_en force_val
+ cell_data_0 cell_data_1 cell_data_2 cell_data_3 cell_data_4 cell_data_5 cell_data_6 cell_data_7
+ cell_data_8 cell_data_9 cell_data_10 cell_data_11 cell_data_12 cell_data_13 cell_data_14 cell_data_15
+ sign_i_data sign_q_data
+ cell_edge_0 cell_edge_1 cell_edge_2 cell_edge_3 cell_edge_4 cell_edge_5 cell_edge_6 cell_edge_7
+ cell_edge_8 cell_edge_9 cell_edge_10 cell_edge_11 cell_edge_12 cell_edge_13 cell_edge_14 cell_edge_15
+ sign_i_edge sign_q_edge
+ code_p_data_even_0 code_p_data_even_1 code_p_data_even_2 code_p_data_even_3 code_p_data_even_4 code_p_data_even_5
+ code_m_data_even_0 code_m_data_even_1 code_m_data_even_2 code_m_data_even_3 code_m_data_even_4 code_m_data_even_5
+ code_p_data_odd_0 code_p_data_odd_1 code_p_data_odd_2 code_p_data_odd_3 code_p_data_odd_4 code_p_data_odd_5
+ code_m_data_odd_0 code_m_data_odd_1 code_m_data_odd_2 code_m_data_odd_3 code_m_data_odd_4 code_m_data_odd_5
+ code_p_edge_even_0 code_p_edge_even_1 code_p_edge_even_2 code_p_edge_even_3 code_p_edge_even_4 code_p_edge_even_5
+ code_m_edge_even_0 code_m_edge_even_1 code_m_edge_even_2 code_m_edge_even_3 code_m_edge_even_4 code_m_edge_even_5
+ code_p_edge_odd_0 code_p_edge_odd_1 code_p_edge_odd_2 code_p_edge_odd_3 code_p_edge_odd_4 code_p_edge_odd_5
+ code_m_edge_odd_0 code_m_edge_odd_1 code_m_edge_odd_2 code_m_edge_odd_3 code_m_edge_odd_4 code_m_edge_odd_5
+ q_data_even_0 q_data_even_1 q_data_even_2 q_data_even_3
+ q_data_odd_0 q_data_odd_1 q_data_odd_2 q_data_odd_3
+ q_edge_even_0 q_edge_even_1 q_edge_even_2 q_edge_even_3
+ q_edge_odd_0 q_edge_odd_1 q_edge_odd_2 q_edge_odd_3
+ clk250 vdd vss

* A deck must not name the net on the vdd pin vdd. ngspice reads a node at the
* 100th place of an instance or later as the parameter of the same name.

* ---------------------------------------------------------------------------
* front end
* ---------------------------------------------------------------------------
xterm pad_p pad_n inp inn vcm vdd vss rx_term
xctle inp inn vcm cal_short ibias_ctle vin_p vin_n vdd vss ctle
xbias ibias_ctle ibias_pi_data ibias_pi_edge ibias_dac_data_even ibias_dac_data_odd
+ ibias_dac_edge_even ibias_dac_edge_odd vdd vss bias_gen

* ---------------------------------------------------------------------------
* slicer pairs
* ---------------------------------------------------------------------------
* Each mux is steered by the other data path's latched decision. The edge
* pairs take the data decision of the bit before their transition.
xpair_data_even vin_p vin_n clk0 dec_data_odd force_en force_val
+ code_p_data_even_0 code_p_data_even_1 code_p_data_even_2 code_p_data_even_3 code_p_data_even_4 code_p_data_even_5
+ code_m_data_even_0 code_m_data_even_1 code_m_data_even_2 code_m_data_even_3 code_m_data_even_4 code_m_data_even_5
+ ibias_dac_data_even dec_data_even vdd vss slicer_pair
xpair_data_odd vin_p vin_n clk180 dec_data_even force_en force_val
+ code_p_data_odd_0 code_p_data_odd_1 code_p_data_odd_2 code_p_data_odd_3 code_p_data_odd_4 code_p_data_odd_5
+ code_m_data_odd_0 code_m_data_odd_1 code_m_data_odd_2 code_m_data_odd_3 code_m_data_odd_4 code_m_data_odd_5
+ ibias_dac_data_odd dec_data_odd vdd vss slicer_pair
xpair_edge_even vin_p vin_n clk90 dec_data_even force_en force_val
+ code_p_edge_even_0 code_p_edge_even_1 code_p_edge_even_2 code_p_edge_even_3 code_p_edge_even_4 code_p_edge_even_5
+ code_m_edge_even_0 code_m_edge_even_1 code_m_edge_even_2 code_m_edge_even_3 code_m_edge_even_4 code_m_edge_even_5
+ ibias_dac_edge_even dec_edge_even vdd vss slicer_pair
xpair_edge_odd vin_p vin_n clk270 dec_data_odd force_en force_val
+ code_p_edge_odd_0 code_p_edge_odd_1 code_p_edge_odd_2 code_p_edge_odd_3 code_p_edge_odd_4 code_p_edge_odd_5
+ code_m_edge_odd_0 code_m_edge_odd_1 code_m_edge_odd_2 code_m_edge_odd_3 code_m_edge_odd_4 code_m_edge_odd_5
+ ibias_dac_edge_odd dec_edge_odd vdd vss slicer_pair

* ---------------------------------------------------------------------------
* clock network
* ---------------------------------------------------------------------------
xmix_data ck_ip ck_in ck_qp ck_qn
+ cell_data_0 cell_data_1 cell_data_2 cell_data_3 cell_data_4 cell_data_5 cell_data_6 cell_data_7
+ cell_data_8 cell_data_9 cell_data_10 cell_data_11 cell_data_12 cell_data_13 cell_data_14 cell_data_15
+ sign_i_data sign_q_data ibias_pi_data mix_data_p mix_data_n vdd vss pi_mixer
xmix_edge ck_ip ck_in ck_qp ck_qn
+ cell_edge_0 cell_edge_1 cell_edge_2 cell_edge_3 cell_edge_4 cell_edge_5 cell_edge_6 cell_edge_7
+ cell_edge_8 cell_edge_9 cell_edge_10 cell_edge_11 cell_edge_12 cell_edge_13 cell_edge_14 cell_edge_15
+ sign_i_edge sign_q_edge ibias_pi_edge mix_edge_p mix_edge_n vdd vss pi_mixer

* clk0 and clk180 (clk90 and clk270) are the complementary outputs of one
* buffer, which copies its mixer's tail bias.
xbuf_data mix_data_p mix_data_n ibias_pi_data rst_div clk0  clk180 clk0_deser  clk180_deser vdd vss cml2cmos
xbuf_edge mix_edge_p mix_edge_n ibias_pi_edge rst_div clk90 clk270 clk90_deser clk270_deser vdd vss cml2cmos

* ---------------------------------------------------------------------------
* deserialisers and divider
* ---------------------------------------------------------------------------
* The capture latch of each stream is open while that stream's slicer clock
* is low, and the even streams pass an extra half-period latch.
xdes_data_even dec_data_even clk180_deser clk0_deser clk0_deser clk180_deser clk0_deser clk180_deser
+ clk500 clk250 q_data_even_0 q_data_even_1 q_data_even_2 q_data_even_3 vdd vss deser_1to4
xdes_data_odd dec_data_odd clk0_deser clk180_deser vdd vss clk0_deser clk180_deser
+ clk500 clk250 q_data_odd_0 q_data_odd_1 q_data_odd_2 q_data_odd_3 vdd vss deser_1to4
xdes_edge_even dec_edge_even clk270_deser clk90_deser clk0_deser clk180_deser clk0_deser clk180_deser
+ clk500 clk250 q_edge_even_0 q_edge_even_1 q_edge_even_2 q_edge_even_3 vdd vss deser_1to4
xdes_edge_odd dec_edge_odd clk90_deser clk270_deser vdd vss clk0_deser clk180_deser
+ clk500 clk250 q_edge_odd_0 q_edge_odd_1 q_edge_odd_2 q_edge_odd_3 vdd vss deser_1to4
xdiv clk180_deser rst_div clk500 clk250 vdd vss clk_div

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
* termination to CTLE gates
xwire_inp inp vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1     $ 10 fF, about 60 um of route
xwire_inn inn vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1     $ 10 fF, about 60 um of route

* CTLE output along four slicer pairs
xwire_vin_p vin_p vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, about 250 um spine past four pairs
xwire_vin_n vin_n vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, about 250 um spine past four pairs

* bench clocks to both mixers
xwire_ck_ip ck_ip vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um to two mixers
xwire_ck_in ck_in vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um to two mixers
xwire_ck_qp ck_qp vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um to two mixers
xwire_ck_qn ck_qn vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um to two mixers

* mixer outputs to their buffers
xwire_mix_data_p mix_data_p vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um to the buffer
xwire_mix_data_n mix_data_n vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um to the buffer
xwire_mix_edge_p mix_edge_p vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um to the buffer
xwire_mix_edge_n mix_edge_n vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um to the buffer

* slicer clocks, one pair each and equal for the four phases
xwire_clk0   clk0   vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 fF, about 100 um buffer to pair
xwire_clk90  clk90  vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 fF, about 100 um buffer to pair
xwire_clk180 clk180 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 fF, about 100 um buffer to pair
xwire_clk270 clk270 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 fF, about 100 um buffer to pair

* deserialiser clocks
* clk90_deser and clk270_deser reach only the two edge capture latches, so
* they carry 12 fF more in place of the other six latch clock pins and the
* divider input, to keep the four deserialiser drivers equally loaded.
xwire_clk0_deser   clk0_deser   vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 fF, about 300 um to four deserialisers
xwire_clk180_deser clk180_deser vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 fF, about 300 um to four deserialisers and the divider
xwire_clk90_deser  clk90_deser  vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ 57 fF, 45 fF of route and 12 fF of balance
xwire_clk270_deser clk270_deser vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ 57 fF, 45 fF of route and 12 fF of balance

* decisions to deserialisers and to the other path's mux
xwire_dec_data_even dec_data_even vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ 20 fF, about 150 um to two pairs and a deserialiser
xwire_dec_data_odd  dec_data_odd  vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ 20 fF, about 150 um to two pairs and a deserialiser
xwire_dec_edge_even dec_edge_even vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um to its deserialiser
xwire_dec_edge_odd  dec_edge_odd  vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, about 60 um to its deserialiser

* divider outputs
xwire_clk500 clk500 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um to four deserialisers
xwire_clk250 clk250 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, about 200 um to four deserialisers and the macro edge

* bias lines
xwire_ibias_ctle          ibias_ctle          vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ 20 fF, about 150 um
xwire_ibias_pi_data       ibias_pi_data       vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um
xwire_ibias_pi_edge       ibias_pi_edge       vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um
xwire_ibias_dac_data_even ibias_dac_data_even vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um
xwire_ibias_dac_data_odd  ibias_dac_data_odd  vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um
xwire_ibias_dac_edge_even ibias_dac_edge_even vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um
xwire_ibias_dac_edge_odd  ibias_dac_edge_odd  vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, about 200 um
.ends rx_lane
