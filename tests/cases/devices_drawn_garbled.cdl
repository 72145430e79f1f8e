* devices_drawn_garbled: a net name after the parameters
.subckt nand2_x1 vdd vss nq i0 i1
Xi0_nmos vss i0 _net0 vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi0_pmos vdd i0 nq vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
Xi1_nmos _net0 i1 nq vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi1_pmos nq i1 vdd vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
.ends nand2_x1
.subckt tie vdd vss
.ends tie
.subckt devices_cell c2p c2p_en iovdd iovss p2c pad vdd vss
Xmn_0 iovss pd_a pad iovss sg13_hv_nmos l=4.5e-07 w=6.43e-06
Xmp_0 iovdd pu_a pad iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_1 pad pu_b iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xmp_2 pad pu_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=8.02e-06
Xcore_a0 vdd vss tie
Xcore_a1 vdd vss pu_c_a c2p_en c2p nand2_x1
Xpre_a_n_ls_0 pu_lsb_a pu_c_a iovss iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_ls_1 iovss pu_c_a pu_lsb_a iovss sg13_hv_nmos l=4.5e-07 w=1e-05
Xpre_a_n_nand_0 iovss pu_lsb_a nx_a iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_a_n_nand_1 nx_a pdn_b_a pu_m_a iovss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpre_a_p_nand_0 iovdd pu_lsb_a pu_m_a iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_a_p_nand_1 pu_m_a pdn_b_a iovdd iovdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xpre_a_n_pu1_0 pu_a pu_m_a iovss iovss sg13_hv_nmos l=4.5e-07 w=3e-06
Xpre_a_p_pu1_0 iovdd pu_m_a pu_a iovdd sg13_hv_pmos l=4.5e-07 w=6e-06
Xpre_a_n_pd1_0 pd_a pu_m_a iovss iovss sg13_hv_nmos l=4.5e-07 w=2e-06
Xpre_a_n_sense_0 pdn_b_a vdd iovss iovss sg13_hv_nmos l=3e-06 w=4e-07
Xctl_a_pull_0 pdn_b_a vdd iovdd iovdd sg13_hv_pmos l=1.8e-05 w=3e-07 iovdd
Xctl_b_pull_0 pdn_b_b vdd iovdd iovdd sg13_hv_pmos l=1.8e-05 w=3e-07
Xrx_r pad rx_in iovss rppd l=2.5e-06 w=2e-06
.ends devices_cell
