* powerdown_settled: settled pad current of rhio_inout_16ma from a set level-shifter state
* ---------------------------------------------------------------------------
* supplies: iovdd up from the start, vdd held at 0 V
* ---------------------------------------------------------------------------
Vvdd   vdd   0 0
Vvss   vss   0 0
Viovdd iovdd 0 @vddio@
Viovss iovss 0 0

* ---------------------------------------------------------------------------
* one pad held at 0 V, one at vddio
* ---------------------------------------------------------------------------
Vlow   pad_low  0 0
Vhigh  pad_high 0 @vddio@
Xlow  vss vss iovdd iovss p2c_low  pad_low  vdd vss rhio_inout_16ma
Xhigh vss vss iovdd iovss p2c_high pad_high vdd vss rhio_inout_16ma

* ---------------------------------------------------------------------------
* level-shifter outputs of both copies in both cells
* ---------------------------------------------------------------------------
* With vdd at 0 V both input devices of every level shifter are off, so its
* latch keeps whichever state it powered up in. The operating point is taken
* with these outputs held, and the transient then lets them go. pu_lsb high
* (pu_ls low) asks for PU low, the PMOS half on; pd_lsb low (pd_ls high) asks
* for PD high, the NMOS half on. Only the power-down control stands between
* that state and the pad.
.ic v(xlow.pu_ls_a)=@pu_ls@   v(xlow.pu_lsb_a)=@pu_lsb@
+   v(xlow.pd_ls_a)=@pd_ls@   v(xlow.pd_lsb_a)=@pd_lsb@
+   v(xlow.pu_ls_b)=@pu_ls@   v(xlow.pu_lsb_b)=@pu_lsb@
+   v(xlow.pd_ls_b)=@pd_ls@   v(xlow.pd_lsb_b)=@pd_lsb@
.ic v(xhigh.pu_ls_a)=@pu_ls@  v(xhigh.pu_lsb_a)=@pu_lsb@
+   v(xhigh.pd_ls_a)=@pd_ls@  v(xhigh.pd_lsb_a)=@pd_lsb@
+   v(xhigh.pu_ls_b)=@pu_ls@  v(xhigh.pu_lsb_b)=@pu_lsb@
+   v(xhigh.pd_ls_b)=@pd_ls@  v(xhigh.pd_lsb_b)=@pd_lsb@

.options method=gear

.control
set wr_singlescale
set wr_vecnames
stop after @step_limit@
tran @max_step@ @stop@ 0 @max_step@
let i_low = i(vlow)
let i_high = i(vhigh)
wrdata settled.txt i_low i_high v(xlow.pu_ls_a) v(xlow.pu_lsb_a) v(xlow.pd_ls_a) v(xlow.pd_lsb_a) v(xlow.pu_ls_b) v(xlow.pu_lsb_b) v(xlow.pd_ls_b) v(xlow.pd_lsb_b) v(xhigh.pu_ls_a) v(xhigh.pu_lsb_a) v(xhigh.pd_ls_a) v(xhigh.pd_lsb_a) v(xhigh.pu_ls_b) v(xhigh.pu_lsb_b) v(xhigh.pd_ls_b) v(xhigh.pd_lsb_b)
.endc
.end
