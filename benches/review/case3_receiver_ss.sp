* case3_receiver_ss.sp: 1 pC on a thick-oxide inverter output, ss
* ---------------------------------------------------------------------------
* corner
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_ss
.temp 125
.param vddio     = 3.0
.param vcore     = 1.08
.param charge    = 1p
.param rise      = 20p
.param fall      = 200p
.param amplitude = {charge / (fall - rise)}
.param wide      = 30

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
viovdd iovdd 0 {vddio}
vvdd   vdd   0 {vcore}

* ---------------------------------------------------------------------------
* stages
* ---------------------------------------------------------------------------
* The struck inverter is the package's thick-oxide inv_x1 on iovdd. Its load
* is the next stage, an inv_x1 on vdd. A current source stands for the
* collected charge and the small drain junctions barely clamp the node, so
* it overshoots the rail by several volts and the flip times are estimates.
.subckt strike_inv in out supply scale=1
xn  out  in  0       0       sg13_hv_nmos  w={scale * 1.12u}  l=0.45u
xp  out  in  supply  supply  sg13_hv_pmos  w={scale * 1.19u}  l=0.45u
.ends
.subckt next_inv in out supply
xn  out  in  0       0       sg13_hv_nmos  w=1.12u  l=0.45u
xp  out  in  supply  supply  sg13_hv_pmos  w=1.19u  l=0.45u
.ends

* ---------------------------------------------------------------------------
* inv_x1, output high, charge collected by the NMOS drain
* ---------------------------------------------------------------------------
xhigh       0          out_high   iovdd  strike_inv
xhigh_next  out_high   next1      vdd    next_inv
ihigh       out_high   sense      exp(0 {amplitude} 100p {rise} 100p {fall})
vsense      sense      0          0

* ---------------------------------------------------------------------------
* inv_x1, output low, charge collected by the PMOS drain
* ---------------------------------------------------------------------------
xlow        iovdd      out_low    iovdd  strike_inv
xlow_next   out_low    next2      vdd    next_inv
ilow        0          out_low    exp(0 {amplitude} 100p {rise} 100p {fall})

* ---------------------------------------------------------------------------
* 30 x inv_x1, both states
* ---------------------------------------------------------------------------
xwhigh      0          wide_high  iovdd  strike_inv  scale={wide}
xwhigh_next wide_high  next3      vdd    next_inv
iwhigh      wide_high  0          exp(0 {amplitude} 100p {rise} 100p {fall})
xwlow       iovdd      wide_low   iovdd  strike_inv  scale={wide}
xwlow_next  wide_low   next4      vdd    next_inv
iwlow       0          wide_low   exp(0 {amplitude} 100p {rise} 100p {fall})

.control
set num_threads=1
set rndseed=1
* 20 times the 5000 points of 5 ns at 1 ps
stop after 100000
tran 1p 5n
let mid = 0.5 * v(iovdd)[0]
let half_core = 0.5 * v(vdd)[0]
meas tran high_down when v(out_high)=mid fall=1
meas tran high_up   when v(out_high)=mid rise=1
meas tran low_up    when v(out_low)=mid  rise=1
meas tran low_down  when v(out_low)=mid  fall=1
meas tran next_up   when v(next1)=half_core rise=1
meas tran next_down when v(next1)=half_core fall=1
meas tran collected integ i(vsense) from=0 to=5n
meas tran peak_a    max i(vsense)
meas tran high_min  min v(out_high)
meas tran low_max   max v(out_low)
meas tran wide_min  min v(wide_high)
meas tran wide_max  max v(wide_low)
let charge_pc = collected * 1e12
let peak_ma = peak_a * 1e3
let flip_high_ns = (high_up - high_down) * 1e9
let flip_low_ns = (low_down - low_up) * 1e9
let next_flip_ns = (next_down - next_up) * 1e9
echo "begin figures"
echo "charge_pc = $&charge_pc"
echo "peak_ma = $&peak_ma"
echo "flip_high_ns = $&flip_high_ns"
echo "flip_low_ns = $&flip_low_ns"
echo "next_flip_ns = $&next_flip_ns"
echo "struck_high_min_v = $&high_min"
echo "struck_low_max_v = $&low_max"
echo "wide_high_min_v = $&wide_min"
echo "wide_low_max_v = $&wide_max"
echo "end figures"
.endc
.end
