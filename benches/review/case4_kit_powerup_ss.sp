* case4_kit_powerup_ss.sp: kit gate decode with iovdd up first, ss
* ---------------------------------------------------------------------------
* corner
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerDIO.lib dio_ss
.include sg13g2_io.spi
.temp 125
.param vddio = 3.0

* ---------------------------------------------------------------------------
* supplies, vdd absent
* ---------------------------------------------------------------------------
viovdd iovdd 0 pwl(0 0 1u {vddio})
vvdd   vdd   0 0

* ---------------------------------------------------------------------------
* kit decode and 16 mA drivers, pad held low
* ---------------------------------------------------------------------------
* The kit's cell has no power-down control, so it shows the state that the
* level shifters take by themselves. The pad diodes and the receiver are left
* out, since with the pad at 0 V they sit at zero or reverse bias.
vpad     pad  0      0
xdecode  vdd  0      iovdd  0   0  pd  pu  sg13g2_GateDecode
xnmos    0    iovdd  pad    pd  sg13g2_Clamp_N8N8D
xpmos    0    iovdd  pad    pu  sg13g2_Clamp_P8N8D

.control
set num_threads=1
set rndseed=1
* 20 times the 1500 points of 1.5 us at 1 ns
stop after 30000
tran 1n 1.5u
meas tran pu_end  find v(pu)      at=1.5u
meas tran pd_end  find v(pd)      at=1.5u
meas tran pad_end find i(vpad)    at=1.5u
meas tran io_end  find i(viovdd)  at=1.5u
let pad_ma = 1e3 * pad_end
let iovdd_ma = -1e3 * io_end
echo "begin figures"
echo "pu_v = $&pu_end"
echo "pd_v = $&pd_end"
echo "pad_ma = $&pad_ma"
echo "iovdd_ma = $&iovdd_ma"
echo "end figures"
.endc
.end
