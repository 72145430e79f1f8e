* leakage: DC supply currents of rhio_inout_16ma in each OE, Dout and pad state
* ---------------------------------------------------------------------------
* driving cell: OE high, pad unloaded, its own supplies
* ---------------------------------------------------------------------------
Vvdd_on    vdd_on    0 @vdd@
Viovdd_on  iovdd_on  0 @vddio@
Ven_on     en_on     0 @vdd@
Vdout_on   dout_on   0 0
Xon  dout_on en_on iovdd_on 0 p2c_on pad_on vdd_on 0 rhio_inout_16ma

* ---------------------------------------------------------------------------
* disabled cell: OE low, pad held by a source, its own supplies
* ---------------------------------------------------------------------------
Vvdd_off   vdd_off   0 @vdd@
Viovdd_off iovdd_off 0 @vddio@
Ven_off    en_off    0 0
Vdout_off  dout_off  0 0
Vpad_off   pad_off   0 0
Xoff dout_off en_off iovdd_off 0 p2c_off pad_off vdd_off 0 rhio_inout_16ma

* ---------------------------------------------------------------------------
* four operating points: Dout low and high, pad of the disabled cell at 0 V
* and at vddio; the driving cell's two states repeat with the pad's
* ---------------------------------------------------------------------------
.control
op
let on_d0_vdd      = -i(vvdd_on)
let on_d0_iovdd    = -i(viovdd_on)
let off_p0_d0_vdd  = -i(vvdd_off)
let off_p0_d0_iovdd = -i(viovdd_off)
print on_d0_vdd on_d0_iovdd off_p0_d0_vdd off_p0_d0_iovdd
alter vdout_on  dc = @vdd@
alter vdout_off dc = @vdd@
op
let on_d1_vdd      = -i(vvdd_on)
let on_d1_iovdd    = -i(viovdd_on)
let off_p0_d1_vdd  = -i(vvdd_off)
let off_p0_d1_iovdd = -i(viovdd_off)
print on_d1_vdd on_d1_iovdd off_p0_d1_vdd off_p0_d1_iovdd
alter vpad_off  dc = @vddio@
op
let off_p1_d1_vdd  = -i(vvdd_off)
let off_p1_d1_iovdd = -i(viovdd_off)
print off_p1_d1_vdd off_p1_d1_iovdd
alter vdout_off dc = 0
op
let off_p1_d0_vdd  = -i(vvdd_off)
let off_p1_d0_iovdd = -i(viovdd_off)
print off_p1_d0_vdd off_p1_d0_iovdd
.endc
.end
