* padcap: charge into the pad of rhio_inout_16ma with the driver off
* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
Vvdd   vdd   0 @vdd@
Vvss   vss   0 0
Viovdd iovdd 0 @vddio@
Viovss iovss 0 0

* ---------------------------------------------------------------------------
* OE low; the pad is ramped over the full swing up and down again
* ---------------------------------------------------------------------------
Ven   c2p_en 0 0
Vdout c2p    0 0
Vpad  pad    0 pwl(@pad_wave@)
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma

.control
set wr_singlescale
set wr_vecnames
stop after @step_limit@
tran @max_step@ @stop@ 0 @max_step@
let i_pad = -i(vpad)
wrdata padcap.txt v(pad) i_pad
.endc
.end
