* case2_disabled_ss.sp: struck NMOS half against a 2 mA pull-up, ss
* ---------------------------------------------------------------------------
* corner
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_ss
.temp 125
.param vddio     = 3.0
.param load      = 2p
.param charge    = 1p
.param rise      = 20p
.param fall      = 200p
.param amplitude = {charge / (fall - rise)}

* ---------------------------------------------------------------------------
* supply
* ---------------------------------------------------------------------------
viovdd iovdd 0 {vddio}

* ---------------------------------------------------------------------------
* c2p_en low, pad held high from outside, PD_A held at 1
* ---------------------------------------------------------------------------
* The outside driver is one PMOS finger of the ladder (2 x 23.5 um), the
* pull-up of a 2 mA output on another chip at the same corner.
xpd_a    pad     iovdd  0      0      sg13_hv_nmos  w=49.6u  l=0.45u  ng=8
xpullup  pad     0      iovdd  iovdd  sg13_hv_pmos  w=47u    l=0.45u  ng=2

* ---------------------------------------------------------------------------
* ratings of the two devices
* ---------------------------------------------------------------------------
vvoh     voh     0      {vddio - 0.4}
xrate_p  voh     0      iovdd  iovdd  sg13_hv_pmos  w=47u    l=0.45u  ng=2
vshort   short   0      0
xsat_p   short   0      iovdd  iovdd  sg13_hv_pmos  w=47u    l=0.45u  ng=2
vvol     vol     0      0.4
xrate_n  vol     iovdd  0      0      sg13_hv_nmos  w=49.6u  l=0.45u  ng=8

* ---------------------------------------------------------------------------
* 1 pC strikes on the PD_A path
* ---------------------------------------------------------------------------
* The last two PD stages take the sizes of the pre-driver schematic (2/4 um,
* then 10/10 um). Every driver stripe hangs on the pad, the rest held off.
.subckt pd_path pad pd_1 pd_line iovdd
xstage1_n  pd_1     0        0      0      sg13_hv_nmos  w=2u      l=0.45u  ng=1
xstage1_p  pd_1     0        iovdd  iovdd  sg13_hv_pmos  w=4u      l=0.45u  ng=1
xstage2_n  pd_line  pd_1     0      0      sg13_hv_nmos  w=10u     l=0.45u  ng=1
xstage2_p  pd_line  pd_1     iovdd  iovdd  sg13_hv_pmos  w=10u     l=0.45u  ng=1
xhalf_a    pad      pd_line  0      0      sg13_hv_nmos  w=49.6u   l=0.45u  ng=8
xhalf_b    pad      0        0      0      sg13_hv_nmos  w=49.6u   l=0.45u  ng=8
xpmos      pad      iovdd    iovdd  iovdd  sg13_hv_pmos  w=376u    l=0.45u  ng=16
xpullup    pad      0        iovdd  iovdd  sg13_hv_pmos  w=47u     l=0.45u  ng=2
cpad       pad      0        {load}
.ends

* strike on PD_A itself, charge from the last stage's PMOS drain
xline      pad_line   stage_line   line    iovdd  pd_path
iline      0          line         exp(0 {amplitude} 100p {rise} 100p {fall})

* strike on the last stage's input, charge from the first stage's NMOS drain
xinput     pad_input  stage_input  line2   iovdd  pd_path
iinput     stage_input  0          exp(0 {amplitude} 100p {rise} 100p {fall})

.control
set num_threads=1
set rndseed=1
* 20 times the 10000 points of 10 ns at 1 ps
stop after 200000
op
let pad_v = v(pad)
let pullup_ma = 1e3 * i(vvoh)
let pullup_sat_ma = 1e3 * i(vshort)
let half_sink_ma = -1e3 * i(vvol)
set op_pad_v = $&pad_v
set op_pullup_ma = $&pullup_ma
set op_pullup_sat_ma = $&pullup_sat_ma
set op_half_sink_ma = $&half_sink_ma

tran 1p 10n
let mid = 0.5 * v(iovdd)[0]
meas tran line_max      max v(line)
meas tran line_pad_min  min v(pad_line)
meas tran input_pad_min min v(pad_input)
meas tran input_down    when v(pad_input)=mid fall=1
meas tran input_up      when v(pad_input)=mid rise=1
let input_below_mid_ns = (input_up - input_down) * 1e9

echo "begin figures"
echo "pad_v = $op_pad_v"
echo "pullup_ma = $op_pullup_ma"
echo "pullup_sat_ma = $op_pullup_sat_ma"
echo "half_sink_ma = $op_half_sink_ma"
echo "line_max_v = $&line_max"
echo "line_pad_min_v = $&line_pad_min"
echo "input_pad_min_v = $&input_pad_min"
echo "input_below_mid_ns = $&input_below_mid_ns"
echo "end figures"
.endc
.end
