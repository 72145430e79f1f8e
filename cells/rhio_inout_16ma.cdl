* rhio_inout_16ma: written by padring from its device list
.subckt buf_x1 vdd vss i q
Xstage0_nmos _i_n i vss vss sg13_lv_nmos l=1.3e-07 w=7.8e-07
Xstage0_pmos _i_n i vdd vdd sg13_lv_pmos l=1.3e-07 w=7.8e-07
Xnmos vss _i_n q vss sg13_lv_nmos l=1.3e-07 w=1.07e-06
Xpmos vdd _i_n q vdd sg13_lv_pmos l=1.3e-07 w=1.06e-06
.ends buf_x1
.subckt inv_x1 vdd vss i nq
Xnmos vss i nq vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xpmos vdd i nq vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
.ends inv_x1
.subckt nand2_x1 vdd vss nq i0 i1
Xi0_nmos vss i0 _net0 vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi0_pmos vdd i0 nq vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
Xi1_nmos _net0 i1 nq vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi1_pmos nq i1 vdd vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
.ends nand2_x1
.subckt nor2_x1 vdd vss nq i0 i1
Xi0_nmos vss i0 nq vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi0_pmos vdd i0 _net0 vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
Xi1_nmos nq i1 vss vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi1_pmos _net0 i1 nq vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
.ends nor2_x1
.subckt tie vdd vss
.ends tie
.subckt rhio_inout_16ma c2p c2p_en iovdd iovss p2c pad vdd vss
Xmn0_0 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_1 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_2 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_3 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_4 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_5 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_6 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_7 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_8 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_9 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_10 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_11 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_12 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_13 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_14 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn0_15 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmp0_0 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_1 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_2 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_3 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_4 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_5 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_6 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_7 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_8 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_9 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_10 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_11 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_12 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_13 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_14 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_15 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_16 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_17 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_18 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_19 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_20 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_21 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_22 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_23 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_24 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_25 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_26 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_27 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_28 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_29 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_30 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_31 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_32 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_33 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_34 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_35 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_36 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_37 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_38 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_39 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_40 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_41 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_42 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_43 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_44 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_45 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_46 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp0_47 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xcore_a_pu0 vdd vss tie
Xcore_a_pu1 vdd vss pu_c_a c2p_en c2p nand2_x1
Xcore_a_pu2 vdd vss pu_c_a pu_cb_a inv_x1
Xcore_a_pu3 vdd vss tie
Xcore_a_pd0 vdd vss tie
Xcore_a_pd1 vdd vss c2p_en oen_a inv_x1
Xcore_a_pd2 vdd vss pd_c_a oen_a c2p nor2_x1
Xcore_a_pd3 vdd vss pd_c_a pd_cb_a inv_x1
Xcore_a_pd4 vdd vss tie
Xcore_b_pd0 vdd vss tie
Xcore_b_pd1 vdd vss c2p_en oen_b inv_x1
Xcore_b_pd2 vdd vss pd_c_b oen_b c2p nor2_x1
Xcore_b_pd3 vdd vss pd_c_b pd_cb_b inv_x1
Xcore_b_pd4 vdd vss tie
Xcore_b_pu0 vdd vss tie
Xcore_b_pu1 vdd vss pu_c_b c2p_en c2p nand2_x1
Xcore_b_pu2 vdd vss pu_c_b pu_cb_b inv_x1
Xcore_b_pu3 vdd vss tie
Xcore_rx vdd vss rx_dn p2c buf_x1
Xcore_rx_tie_l vdd vss tie
Xcore_rx_tie_r vdd vss tie
.ends rhio_inout_16ma
