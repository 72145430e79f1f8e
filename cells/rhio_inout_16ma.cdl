* rhio_inout_16ma: written by padring from its device list
.subckt buf_x2 vdd vss i q
Xstage0_nmos _i_n i vss vss sg13_lv_nmos l=1.3e-07 w=7.8e-07
Xstage0_pmos _i_n i vdd vdd sg13_lv_pmos l=1.3e-07 w=7.8e-07
Xnmos[0] vss _i_n q vss sg13_lv_nmos l=1.3e-07 w=1.07e-06
Xpmos[0] vdd _i_n q vdd sg13_lv_pmos l=1.3e-07 w=1.06e-06
Xnmos[1] q _i_n vss vss sg13_lv_nmos l=1.3e-07 w=1.07e-06
Xpmos[1] q _i_n vdd vdd sg13_lv_pmos l=1.3e-07 w=1.06e-06
.ends buf_x2
.subckt fill vdd vss
.ends fill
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
Xcore_a_pu2 vdd vss fill
Xcore_a_pu3 vdd vss pu_c_a pu_cb_a inv_x1
Xcore_a_pu4 vdd vss tie
Xcore_a_pd0 vdd vss tie
Xcore_a_pd1 vdd vss c2p_en oen_a inv_x1
Xcore_a_pd2 vdd vss pd_c_a oen_a c2p nor2_x1
Xcore_a_pd3 vdd vss fill
Xcore_a_pd4 vdd vss pd_c_a pd_cb_a inv_x1
Xcore_a_pd5 vdd vss fill
Xcore_a_pd6 vdd vss tie
Xcore_b_pd0 vdd vss tie
Xcore_b_pd1 vdd vss c2p_en oen_b inv_x1
Xcore_b_pd2 vdd vss pd_c_b oen_b c2p nor2_x1
Xcore_b_pd3 vdd vss fill
Xcore_b_pd4 vdd vss pd_c_b pd_cb_b inv_x1
Xcore_b_pd5 vdd vss fill
Xcore_b_pd6 vdd vss tie
Xcore_b_pu0 vdd vss tie
Xcore_b_pu1 vdd vss pu_c_b c2p_en c2p nand2_x1
Xcore_b_pu2 vdd vss fill
Xcore_b_pu3 vdd vss pu_c_b pu_cb_b inv_x1
Xcore_b_pu4 vdd vss tie
Xcore_rx vdd vss rx_dn p2c buf_x2
Xcore_rx_tie_l vdd vss tie
Xcore_rx_tie_r vdd vss tie
Xpre_a_n_lspu1_0 pu_lsb_a pu_c_a iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_lspu1_1 iovss pu_c_a pu_lsb_a iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_lspu2_0 pu_ls_a pu_cb_a iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_lspu2_1 iovss pu_cb_a pu_ls_a iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_nand_0 iovss pu_lsb_a nx_a iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_a_n_nand_1 nx_a pdn_b_a pu_m_a iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_a_n_pu1_0 pu_1_a pu_m_a iovss iovss sg13_hv_nmos l=4.5e-07 w=3e-06
Xpre_a_n_pu_0 pu_a pu_1_a iovss iovss sg13_hv_nmos l=4.5e-07 w=7.5e-06
Xpre_a_n_pu_1 iovss pu_1_a pu_a iovss sg13_hv_nmos l=4.5e-07 w=7.5e-06
Xpre_a_n_sense_0 pdn_s_a vdd iovss iovss sg13_hv_nmos l=3e-06 w=4e-07
Xpre_a_n_pdninv_0 pdn_b_a pdn_s_a iovss iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_a_n_pdninv_1 iovss pdn_b_a pdn_a iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_a_n_lspd1_0 pd_lsb_a pd_c_a iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_lspd1_1 iovss pd_c_a pd_lsb_a iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_lspd2_0 pd_ls_a pd_cb_a iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_lspd2_1 iovss pd_cb_a pd_ls_a iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_nor_0 iovss pd_lsb_a pd_m_a iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_a_n_nor_1 pd_m_a pdn_a iovss iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_a_n_pd1_0 pd_1_a pd_m_a iovss iovss sg13_hv_nmos l=4.5e-07 w=2e-06
Xpre_a_n_pd_0 pd_a pd_1_a iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_p_lspu_0 pu_lsb_a pu_ls_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=5e-07
Xpre_a_p_lspu_1 iovdd pu_lsb_a pu_ls_a iovdd sg13_hv_pmos l=4.5e-07 w=5e-07
Xpre_a_p_nand_0 iovdd pu_lsb_a pu_m_a iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_a_p_nand_1 pu_m_a pdn_b_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_a_p_pu1_0 pu_1_a pu_m_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=6e-06
Xpre_a_p_pu_0 pu_a pu_1_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1e-05
Xpre_a_p_pu_1 iovdd pu_1_a pu_a iovdd sg13_hv_pmos l=4.5e-07 w=1e-05
Xpre_a_p_pu_2 pu_a pu_1_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1e-05
Xpre_a_p_pdninv_0 pdn_b_a pdn_s_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_a_p_pdninv_1 iovdd pdn_b_a pdn_a iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_a_p_lspd_0 pd_lsb_a pd_ls_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=5e-07
Xpre_a_p_lspd_1 iovdd pd_lsb_a pd_ls_a iovdd sg13_hv_pmos l=4.5e-07 w=5e-07
Xpre_a_p_nor_0 iovdd pd_lsb_a px_a iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_a_p_nor_1 px_a pdn_a pd_m_a iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_a_p_pd1_0 pd_1_a pd_m_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=4e-06
Xpre_a_p_pd_0 pd_a pd_1_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1e-05
Xpre_b_n_lspu1_0 pu_lsb_b pu_c_b iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_b_n_lspu1_1 iovss pu_c_b pu_lsb_b iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_b_n_lspu2_0 pu_ls_b pu_cb_b iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_b_n_lspu2_1 iovss pu_cb_b pu_ls_b iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_b_n_nand_0 iovss pu_lsb_b nx_b iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_b_n_nand_1 nx_b pdn_b_b pu_m_b iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_b_n_pu1_0 pu_1_b pu_m_b iovss iovss sg13_hv_nmos l=4.5e-07 w=3e-06
Xpre_b_n_pu_0 pu_b pu_1_b iovss iovss sg13_hv_nmos l=4.5e-07 w=7.5e-06
Xpre_b_n_pu_1 iovss pu_1_b pu_b iovss sg13_hv_nmos l=4.5e-07 w=7.5e-06
Xpre_b_n_sense_0 pdn_s_b vdd iovss iovss sg13_hv_nmos l=3e-06 w=4e-07
Xpre_b_n_pdninv_0 pdn_b_b pdn_s_b iovss iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_b_n_pdninv_1 iovss pdn_b_b pdn_b iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_b_n_lspd1_0 pd_lsb_b pd_c_b iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_b_n_lspd1_1 iovss pd_c_b pd_lsb_b iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_b_n_lspd2_0 pd_ls_b pd_cb_b iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_b_n_lspd2_1 iovss pd_cb_b pd_ls_b iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_b_n_nor_0 iovss pd_lsb_b pd_m_b iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_b_n_nor_1 pd_m_b pdn_b iovss iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_b_n_pd1_0 pd_1_b pd_m_b iovss iovss sg13_hv_nmos l=4.5e-07 w=2e-06
Xpre_b_n_pd_0 pd_b pd_1_b iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_b_p_lspu_0 pu_lsb_b pu_ls_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=5e-07
Xpre_b_p_lspu_1 iovdd pu_lsb_b pu_ls_b iovdd sg13_hv_pmos l=4.5e-07 w=5e-07
Xpre_b_p_nand_0 iovdd pu_lsb_b pu_m_b iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_b_p_nand_1 pu_m_b pdn_b_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_b_p_pu1_0 pu_1_b pu_m_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=6e-06
Xpre_b_p_pu_0 pu_b pu_1_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1e-05
Xpre_b_p_pu_1 iovdd pu_1_b pu_b iovdd sg13_hv_pmos l=4.5e-07 w=1e-05
Xpre_b_p_pu_2 pu_b pu_1_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1e-05
Xpre_b_p_pdninv_0 pdn_b_b pdn_s_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_b_p_pdninv_1 iovdd pdn_b_b pdn_b iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_b_p_lspd_0 pd_lsb_b pd_ls_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=5e-07
Xpre_b_p_lspd_1 iovdd pd_lsb_b pd_ls_b iovdd sg13_hv_pmos l=4.5e-07 w=5e-07
Xpre_b_p_nor_0 iovdd pd_lsb_b px_b iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_b_p_nor_1 px_b pdn_b pd_m_b iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_b_p_pd1_0 pd_1_b pd_m_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=4e-06
Xpre_b_p_pd_0 pd_b pd_1_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1e-05
Xctl_a_pull_0 pdn_s_a vdd iovdd iovdd sg13_hv_pmos l=1.8e-05 w=3e-07
Xctl_a_cap_0 iovdd pdn_s_a iovdd iovdd sg13_hv_pmos l=2e-06 w=4e-06
Xctl_b_pull_0 pdn_s_b vdd iovdd iovdd sg13_hv_pmos l=1.8e-05 w=3e-07
Xctl_b_cap_0 iovdd pdn_s_b iovdd iovdd sg13_hv_pmos l=2e-06 w=4e-06
Xrx_rx_p_0 iovdd rx_in rx_px iovdd sg13_hv_pmos l=4.5e-07 w=4e-06
Xrx_rx_p_1 rx_px rx_in rx_st iovdd sg13_hv_pmos l=4.5e-07 w=4e-06
Xrx_rx_pf_0 rx_px rx_st iovss iovdd sg13_hv_pmos l=4.5e-07 w=3e-06
Xrx_rx_n_0 rx_st rx_in rx_nx iovss sg13_hv_nmos l=4.5e-07 w=2e-06
Xrx_rx_n_1 rx_nx rx_in iovss iovss sg13_hv_nmos l=4.5e-07 w=2e-06
Xrx_rx_nf_0 rx_nx rx_st iovdd iovss sg13_hv_nmos l=4.5e-07 w=8e-07
Xrx_rx_cn_0 iovss iovss rx_in iovss sg13_hv_nmos l=4.5e-07 w=2e-06
Xrx_rx_cn_1 rx_in iovss iovss iovss sg13_hv_nmos l=4.5e-07 w=2e-06
Xdn_dn_p_0 rx_dn rx_st vdd vdd sg13_hv_pmos l=4.5e-07 w=3e-06
Xdn_dn_n_0 rx_dn rx_st vss iovss sg13_hv_nmos l=4.5e-07 w=1e-06
Xrx_r pad rx_in iovss rppd l=2.5e-06 w=2e-06
Xrx_dp_diode rx_in iovdd dpantenna w=4e-06 l=8e-07
.ends rhio_inout_16ma
