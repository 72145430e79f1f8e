* delay: c2p to pad of rhio_inout_16ma, each edge, into 2 pF
* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
Vvdd   vdd   0 @vdd@
Vvss   vss   0 0
Viovdd iovdd 0 @vddio@
Viovss iovss 0 0

* ---------------------------------------------------------------------------
* one rising and one falling c2p ramp; the pad starts at the other rail
* ---------------------------------------------------------------------------
Ven   c2p_en 0 @vdd@
Vdout c2p    0 pwl(@dout_wave@)
Cpad  pad 0 2p
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma

.control
set wr_singlescale
set wr_vecnames
stop after @step_limit@
tran @max_step@ @stop@ 0 @max_step@
wrdata delay.txt v(c2p) v(pad)
.endc
.end
