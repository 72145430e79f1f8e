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
Xmn_0 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_1 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_2 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_3 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_4 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_5 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_6 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_7 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_8 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_9 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_10 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_11 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_12 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_13 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_14 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmn_15 pad pd_b iovss iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmp_0 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_1 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_2 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_3 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_4 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_5 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_6 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_7 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_8 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_9 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_10 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_11 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_12 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_13 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_14 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_15 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_16 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_17 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_18 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_19 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_20 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_21 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_22 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_23 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_24 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_25 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_26 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_27 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_28 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_29 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_30 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_31 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_32 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_33 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_34 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_35 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_36 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_37 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_38 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_39 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_40 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_41 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_42 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_43 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_44 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_45 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_46 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_47 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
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
