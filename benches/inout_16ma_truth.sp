* truth: PU, PD, pad and p2c of rhio_inout_16ma through every row of the truth table
* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
Vvdd   vdd   0 @vdd@
Vvss   vss   0 0
Viovdd iovdd 0 @vddio@
Viovss iovss 0 0

* ---------------------------------------------------------------------------
* OE and Dout step through the rows; 2 pF and a weak pull to mid-rail on
* the pad, so that the high-impedance state settles at vddio / 2
* ---------------------------------------------------------------------------
Voe   c2p_en 0 pwl(@oe_wave@)
Vdout c2p    0 pwl(@dout_wave@)
Cpad  pad 0 2p
Rhold pad mid 10k
Vmid  mid 0 @mid@
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma

.control
set wr_singlescale
set wr_vecnames
stop after @step_limit@
tran @max_step@ @stop@ 0 @max_step@
wrdata truth.txt v(c2p_en) v(c2p) v(pad) v(p2c) v(xdut.pu_a) v(xdut.pu_b) v(xdut.pd_a) v(xdut.pd_b)
.endc
.end
