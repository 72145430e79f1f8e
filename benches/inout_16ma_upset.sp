* upset: one strike on rhio_inout_16ma in one state, into 2 pF
* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
Vvdd   vdd   0 @vdd@
Vvss   vss   0 0
Viovdd iovdd 0 @vddio@
Viovss iovss 0 0

* ---------------------------------------------------------------------------
* state: enable, c2p, the holding finger with OE low, and the strike
* ---------------------------------------------------------------------------
Ven   c2p_en 0 @enable@
Vdout c2p    0 pwl(@c2p_wave@)
Cpad  pad 0 2p
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma
@holder@
@strikes@

* forward bias of a struck junction, across the strike's current
.model strike_junction d (is=1e-15 n=1)

.options @options@
.control
set wr_singlescale
set wr_vecnames
stop after @step_limit@
tran @max_step@ @stop@ 0 @max_step@
wrdata strike.txt v(pad) v(p2c) @probes@
.endc
.end
