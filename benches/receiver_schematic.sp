* receiver_schematic: receiver of rhio_inout_16ma with OE low
* ---------------------------------------------------------------------------
* corner
* ---------------------------------------------------------------------------
* corner.inc is written next to this deck by padring.bench.schematic. It
* loads the kit's model sections and sets .temp, vdd_nom, vdd_low and vddio.
.include corner.inc
.csparam vdd_nom = {vdd_nom}
.csparam vddio = {vddio}

* ---------------------------------------------------------------------------
* c4m-flexcell gate, as PDKMaster exports it
* ---------------------------------------------------------------------------
* stdcelllib buf_x2, thin oxide, on vdd
.subckt lv_buf_x2 vdd vss i q
Xstage0_nmos _i_n i vss vss sg13_lv_nmos l=1.3e-07 w=7.8e-07
Xstage0_pmos _i_n i vdd vdd sg13_lv_pmos l=1.3e-07 w=7.8e-07
Xnmos[0] vss _i_n q vss sg13_lv_nmos l=1.3e-07 w=1.07e-06
Xpmos[0] vdd _i_n q vdd sg13_lv_pmos l=1.3e-07 w=1.06e-06
Xnmos[1] q _i_n vss vss sg13_lv_nmos l=1.3e-07 w=1.07e-06
Xpmos[1] q _i_n vdd vdd sg13_lv_pmos l=1.3e-07 w=1.06e-06
.ends lv_buf_x2

* ---------------------------------------------------------------------------
* receiver
* ---------------------------------------------------------------------------
* The Schmitt trigger inverts, so p2c is taken through a buffer to keep
* p2c equal to the pad level.
.subckt rx vdd vss iovdd iovss pad p2c

* secondary protection
xr     pad    rx_in  iovss        rppd         w=2u    l=2.5u
xcn    rx_in  iovss  iovss iovss  sg13_hv_nmos w=4u    l=0.45u ng=2
xdp    rx_in  iovdd               dpantenna    w=4u    l=0.8u

* Schmitt trigger on iovdd
xstp1  rx_px  rx_in  iovdd iovdd  sg13_hv_pmos w=4u    l=0.45u ng=1
xstp2  rx_st  rx_in  rx_px iovdd  sg13_hv_pmos w=4u    l=0.45u ng=1
xstp3  rx_px  rx_st  iovss iovdd  sg13_hv_pmos w=3u    l=0.45u ng=1
xstn1  rx_st  rx_in  rx_nx iovss  sg13_hv_nmos w=2u    l=0.45u ng=1
xstn2  rx_nx  rx_in  iovss iovss  sg13_hv_nmos w=2u    l=0.45u ng=1
xstn3  rx_nx  rx_st  iovdd iovss  sg13_hv_nmos w=0.8u  l=0.45u ng=1

* down-shift to vdd, thick oxide because its gate sees iovdd
xdsn   rx_dn  rx_st  vss   iovss  sg13_hv_nmos w=1u    l=0.45u ng=1
xdsp   rx_dn  rx_st  vdd   vdd    sg13_hv_pmos w=3u    l=0.45u ng=1

* core-side output
xout   vdd vss rx_dn p2c          lv_buf_x2
.ends rx

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
vvdd    vdd      0        dc {vdd_nom}
vvss    vss      0        0
viovdd  iovdd    0        dc {vddio}
viovss  iovss    0        0

* ---------------------------------------------------------------------------
* pad and cell
* ---------------------------------------------------------------------------
vpad    pad      0        dc 0
xrx     vdd vss iovdd iovss pad p2c rx

.control
set num_threads=1
* A sweep has at most 3301 points, so a run stopped at 10000 has gone wrong.
stop after 10000

* ---------------------------------------------------------------------------
* trip points, pad swept up then down
* ---------------------------------------------------------------------------
* Each DC sweep starts from the solution of the last point, so the two
* directions keep the Schmitt trigger's hysteresis. The first point of each
* sweep gives the static state with the pad at a rail. The transient sweep
* of the extracted cell is the receiver bench, inout_16ma_receiver.
let vl = vdd_nom

dc vpad 0 $&vddio 0.001
meas dc m_rise when v(p2c)=vl/2 rise=1
echo "trip_rise = $&m_rise"
let m_over = v(xrx.rx_dn) - vl
meas dc m_o max m_over
set dn_over_up = "$&m_o"
let m_p = v(p2c)[0]
let m_io = abs(i(viovdd)[0])
let m_core = abs(i(vvdd)[0])
echo "p2c_low = $&m_p"
echo "static_iovdd_low = $&m_io"
echo "static_vdd_low = $&m_core"

dc vpad $&vddio 0 -0.001
meas dc m_fall when v(p2c)=vl/2 fall=1
echo "trip_fall = $&m_fall"
let m_over = v(xrx.rx_dn) - vl
meas dc m_o max m_over
let m_p = vl - v(p2c)[0]
let m_io = abs(i(viovdd)[0])
let m_core = abs(i(vvdd)[0])
echo "p2c_high_gap = $&m_p"
echo "static_iovdd_high = $&m_io"
echo "static_vdd_high = $&m_core"

* rx_dn drives thin-oxide gates, so it must never rise above vdd.
echo "dn_over_up = $dn_over_up"
echo "dn_over_down = $&m_o"
.endc

.end
