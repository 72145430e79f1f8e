* devices_bench_garbled: a device line short of its bulk
* ---------------------------------------------------------------------------
* gates
* ---------------------------------------------------------------------------
.subckt lv_nand2_x1 vdd vss nq i0 i1
Xi0_nmos vss i0 _net0 vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi0_pmos vdd i0 nq vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
Xi1_nmos _net0 i1 nq vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi1_pmos nq i1 vdd vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
.ends lv_nand2_x1

.subckt hv_nand2_x1 vdd vss nq i0 i1
Xi0_nmos vss i0 _net0 vss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xi0_pmos vdd i0 nq vdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xi1_nmos _net0 i1 nq vss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xi1_pmos nq i1 vdd vdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
.ends hv_nand2_x1

* ---------------------------------------------------------------------------
* pre-driver
* ---------------------------------------------------------------------------
.subckt predrv vdd vss iovdd iovss c2p c2p_en pu pd
xpuc   vdd vss pu_c c2p_en c2p        lv_nand2_x1
xpun1  pu_lsb pu_c   iovss iovss sg13_hv_nmos w=20u   l=0.45u ng=2
xsn    pdn_b  vdd    iovss iovss sg13_hv_nmos w=0.4u  l=3u    ng=1
xsp    pdn_b  vdd    iovdd sg13_hv_pmos w=0.3u  l=18u   ng=1
xpum   iovdd iovss pu_m pu_lsb pdn_b  hv_nand2_x1
xpu1n  pu     pu_m   iovss iovss sg13_hv_nmos w=3u    l=0.45u ng=1
xpu1p  pu     pu_m   iovdd iovdd sg13_hv_pmos w=6u    l=0.45u ng=1
xpd1n  pd     pu_m   iovss iovss sg13_hv_nmos w=2u    l=0.45u ng=1
.ends predrv

* ---------------------------------------------------------------------------
* driver half
* ---------------------------------------------------------------------------
.subckt drvhalf iovdd iovss pad pu pd
xmp    pad    pu     iovdd iovdd sg13_hv_pmos w=16.04u l=0.45u ng=2
xmn    pad    pd     iovss iovss sg13_hv_nmos w=6.43u  l=0.45u ng=1
.ends drvhalf

* ---------------------------------------------------------------------------
* sources outside the subcircuits are not read
* ---------------------------------------------------------------------------
vvdd   vdd    0      dc 1.2
xa     vdd vss iovdd iovss c2p c2p_en pu_a pd_a predrv
.control
let x = vector(5)
.endc
.end
