* powerdown: pad current of rhio_inout_16ma with vdd at 0 V and iovdd up
* ---------------------------------------------------------------------------
* supplies: iovdd ramps up first while vdd stays at 0 V
* ---------------------------------------------------------------------------
Vvdd   vdd   0 0
Vvss   vss   0 0
Viovdd iovdd 0 pwl(0 0 @ramp_start@ 0 @ramp_end@ @vddio@ @stop@ @vddio@)
Viovss iovss 0 0

* ---------------------------------------------------------------------------
* one pad held at 0 V, one following iovdd up to vddio
* ---------------------------------------------------------------------------
Vlow   pad_low  0 0
Vhigh  pad_high 0 pwl(0 0 @ramp_start@ 0 @ramp_end@ @vddio@ @stop@ @vddio@)
Xlow  vss vss iovdd iovss p2c_low  pad_low  vdd vss rhio_inout_16ma
Xhigh vss vss iovdd iovss p2c_high pad_high vdd vss rhio_inout_16ma

* Trapezoidal integration rings on the capacitor currents of a slow ramp
* and would add to the peak; Gear's method does not.
.options method=gear

.control
set wr_singlescale
set wr_vecnames
stop after @step_limit@
tran @max_step@ @stop@ 0 @max_step@
let i_low = i(vlow)
let i_high = i(vhigh)
wrdata powerdown.txt v(iovdd) i_low i_high
.endc
.end
