* rhio_inout_16ma: written by padring from its device list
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
.ends rhio_inout_16ma
