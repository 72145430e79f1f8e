* case1_copy_pair_ss.sp: PU_A and PD_A struck together, ss
* ---------------------------------------------------------------------------
* corner
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_ss
.temp 125
.param vddio = 3.0
.param load  = 2p

* ---------------------------------------------------------------------------
* supply
* ---------------------------------------------------------------------------
viovdd iovdd 0 {vddio}

* ---------------------------------------------------------------------------
* pad driven low, PU_A to 0 and PD_A to 0
* ---------------------------------------------------------------------------
* Half a driver is the eight gate stripes of one copy (8 x 23.5 um PMOS,
* 8 x 6.2 um NMOS). The PMOS half of copy A fights the NMOS half of copy B.
xpu_a  pad_low   0      iovdd  iovdd  sg13_hv_pmos  w=188u   l=0.45u  ng=8
xpd_b  pad_low   iovdd  0      0      sg13_hv_nmos  w=49.6u  l=0.45u  ng=8
cpad1  pad_low   0      {load}

* ---------------------------------------------------------------------------
* pad driven high, PU_A to 1 and PD_A to 1
* ---------------------------------------------------------------------------
xpu_b  pad_high  0      iovdd  iovdd  sg13_hv_pmos  w=188u   l=0.45u  ng=8
xpd_a  pad_high  iovdd  0      0      sg13_hv_nmos  w=49.6u  l=0.45u  ng=8
cpad2  pad_high  0      {load}

.ic v(pad_low)=0 v(pad_high)={vddio}

.control
set num_threads=1
set rndseed=1
* 20 times the 2500 points of 5 ns at 2 ps
stop after 50000
tran 2p 5n uic
let mid = 0.5 * v(iovdd)[0]
meas tran cross when v(pad_low)=mid rise=1
meas tran from_low  find v(pad_low)  at=5n
meas tran from_high find v(pad_high) at=5n
let cross_ns = cross * 1e9
echo "begin figures"
echo "mid_v = $&mid"
echo "balance_from_low_v = $&from_low"
echo "balance_from_high_v = $&from_high"
echo "cross_ns = $&cross_ns"
echo "end figures"
.endc
.end
