* case5_pad_low_tt.sp: one driver half struck on, pad levels, tt
* ---------------------------------------------------------------------------
* corner
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.temp 25
.param vddio = 3.3

* ---------------------------------------------------------------------------
* supply
* ---------------------------------------------------------------------------
viovdd iovdd 0 {vddio}

* ---------------------------------------------------------------------------
* pad driven low, PU_A flipped to 0
* ---------------------------------------------------------------------------
xpu_a    pad_low   0      iovdd  iovdd  sg13_hv_pmos  w=188u   l=0.45u  ng=8
xpd      pad_low   iovdd  0      0      sg13_hv_nmos  w=99.2u  l=0.45u  ng=16

* ---------------------------------------------------------------------------
* pad driven high, PD_A flipped to 1
* ---------------------------------------------------------------------------
xpu      pad_high  0      iovdd  iovdd  sg13_hv_pmos  w=376u   l=0.45u  ng=16
xpd_a    pad_high  iovdd  0      0      sg13_hv_nmos  w=49.6u  l=0.45u  ng=8

.control
set num_threads=1
set rndseed=1
op
let pad_low_v = v(pad_low)
let pad_high_v = v(pad_high)
echo "begin figures"
echo "pad_low_v = $&pad_low_v"
echo "pad_high_v = $&pad_high_v"
echo "end figures"
.endc
.end
