* toggle: rhio_inout_16ma driving a square wave into 10 pF
* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
Vvdd   vdd   0 @vdd@
Vvss   vss   0 0
Viovdd iovdd 0 @vddio@
Viovss iovss 0 0

* ---------------------------------------------------------------------------
* c2p toggles with the c2p slew of the delay rows; pad into 10 pF
* ---------------------------------------------------------------------------
Ven   c2p_en 0 @vdd@
Vdout c2p    0 pulse(0 @vdd@ @delay@ @edge@ @edge@ @high@ @period@)
Cpad  pad 0 10p
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma

.control
set wr_singlescale
set wr_vecnames
stop after @step_limit@
tran @max_step@ @stop@ 0 @max_step@
wrdata toggle.txt v(c2p) v(pad)
.endc
.end
