* drive: IOL at VOL and IOH at VOH of rhio_inout_16ma
* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
Vvdd   vdd   0 @vdd@
Vvss   vss   0 0
Viovdd iovdd 0 @vddio@
Viovss iovss 0 0

* ---------------------------------------------------------------------------
* one cell driving low into VOL, one driving high into VOH
* ---------------------------------------------------------------------------
Ven    en    0 @vdd@
Vlow   pad_low  0 @vol@
Vhigh  pad_high 0 @voh@
Xlow  vss en iovdd iovss p2c_low  pad_low  vdd vss rhio_inout_16ma
Xhigh vdd en iovdd iovss p2c_high pad_high vdd vss rhio_inout_16ma

.control
op
let iol = -i(vlow)
let ioh = i(vhigh)
print iol ioh
.endc
.end
