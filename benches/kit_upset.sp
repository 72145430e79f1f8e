* kit_upset: one strike on sg13g2_IOPadInOut16mA in one state, into 2 pF
* ---------------------------------------------------------------------------
* supplies; the kit's netlist ties the rppd body to the global sub!
* ---------------------------------------------------------------------------
Vvdd   vdd   0 @vdd@
Vvss   vss   0 0
Viovdd iovdd 0 @vddio@
Viovss iovss 0 0
Vsub   sub!  0 0

* ---------------------------------------------------------------------------
* state: enable, c2p, the holding finger with OE low, and the strike
* ---------------------------------------------------------------------------
.include sg13g2_io.spi
Ven   c2p_en 0 @enable@
Vdout c2p    0 pwl(@c2p_wave@)
Cpad  pad 0 2p
Xdut vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut16mA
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
