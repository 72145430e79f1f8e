* receiver: pad levels at which p2c of rhio_inout_16ma switches, OE low
* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
Vvdd   vdd   0 @vdd@
Vvss   vss   0 0
Viovdd iovdd 0 @vddio@
Viovss iovss 0 0

* ---------------------------------------------------------------------------
* OE low; the pad is swept slowly up to vddio and down again
* ---------------------------------------------------------------------------
Ven   c2p_en 0 0
Vdout c2p    0 0
Vpad  pad    0 pwl(@pad_wave@)
Cp2c  p2c    0 @p2c_load@
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma

.control
set wr_singlescale
set wr_vecnames
stop after @step_limit@
tran @max_step@ @stop@ 0 @max_step@
wrdata receiver.txt v(pad) v(p2c)
.endc
.end
