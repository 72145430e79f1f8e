* predriver_schematic: pre-driver and power-down control of rhio_inout_16ma
* ---------------------------------------------------------------------------
* corner
* ---------------------------------------------------------------------------
* corner.inc is written next to this deck by padring.bench.schematic. It
* loads the kit's model sections and sets .temp, vdd_nom, vdd_low and vddio.
.include corner.inc
.csparam vdd_nom = {vdd_nom}
.csparam vdd_low = {vdd_low}
.csparam vddio = {vddio}

* ---------------------------------------------------------------------------
* c4m-flexcell gates, as PDKMaster exports them
* ---------------------------------------------------------------------------
* stdcelllib, thin oxide, on vdd
.subckt lv_inv_x1 vdd vss i nq
Xnmos vss i nq vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xpmos vdd i nq vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
.ends lv_inv_x1

.subckt lv_nand2_x1 vdd vss nq i0 i1
Xi0_nmos vss i0 _net0 vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi0_pmos vdd i0 nq vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
Xi1_nmos _net0 i1 nq vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi1_pmos nq i1 vdd vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
.ends lv_nand2_x1

.subckt lv_nor2_x1 vdd vss nq i0 i1
Xi0_nmos vss i0 nq vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi0_pmos vdd i0 _net0 vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
Xi1_nmos nq i1 vss vss sg13_lv_nmos l=1.3e-07 w=1.46e-06
Xi1_pmos _net0 i1 nq vdd sg13_lv_pmos l=1.3e-07 w=1.45e-06
.ends lv_nor2_x1

* stdcell3v3lib, thick oxide, on iovdd
.subckt hv_inv_x1 vdd vss i nq
Xnmos vss i nq vss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xpmos vdd i nq vdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
.ends hv_inv_x1

.subckt hv_nand2_x1 vdd vss nq i0 i1
Xi0_nmos vss i0 _net0 vss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xi0_pmos vdd i0 nq vdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xi1_nmos _net0 i1 nq vss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xi1_pmos nq i1 vdd vdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
.ends hv_nand2_x1

.subckt hv_nor2_x1 vdd vss nq i0 i1
Xi0_nmos vss i0 nq vss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xi0_pmos vdd i0 _net0 vdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
Xi1_nmos nq i1 vss vss sg13_hv_nmos l=4.5e-07 w=1.12e-06
Xi1_pmos _net0 i1 nq vdd sg13_hv_pmos l=4.5e-07 w=1.19e-06
.ends hv_nor2_x1

* ---------------------------------------------------------------------------
* one pre-driver copy
* ---------------------------------------------------------------------------
* Device w is the total width and ng the finger count, as the kit's models
* take them.
.subckt predrv vdd vss iovdd iovss c2p c2p_en pu pd

* core-side decode
xoen   vdd vss c2p_en oen           lv_inv_x1
xpuc   vdd vss pu_c c2p_en c2p      lv_nand2_x1
xpdc   vdd vss pd_c oen c2p         lv_nor2_x1
xpucb  vdd vss pu_c pu_cb           lv_inv_x1
xpdcb  vdd vss pd_c pd_cb           lv_inv_x1

* level shifters
xpun1  pu_lsb pu_c   iovss iovss sg13_hv_nmos w=20u   l=0.45u ng=2
xpun2  pu_ls  pu_cb  iovss iovss sg13_hv_nmos w=20u   l=0.45u ng=2
xpup1  pu_lsb pu_ls  iovdd iovdd sg13_hv_pmos w=0.5u  l=0.45u ng=1
xpup2  pu_ls  pu_lsb iovdd iovdd sg13_hv_pmos w=0.5u  l=0.45u ng=1
xpdn1  pd_lsb pd_c   iovss iovss sg13_hv_nmos w=20u   l=0.45u ng=2
xpdn2  pd_ls  pd_cb  iovss iovss sg13_hv_nmos w=20u   l=0.45u ng=2
xpdp1  pd_lsb pd_ls  iovdd iovdd sg13_hv_pmos w=0.5u  l=0.45u ng=1
xpdp2  pd_ls  pd_lsb iovdd iovdd sg13_hv_pmos w=0.5u  l=0.45u ng=1

* power-down sense
* The pull-up is long so that it draws under 1 uA with vdd up. The MOS
* capacitor to iovdd lifts pdn_s with an iovdd ramp, which the weak
* pull-up alone cannot follow at 1 V to 1.5 V.
xsn    pdn_s  vdd    iovss iovss sg13_hv_nmos w=0.4u  l=3u    ng=1
xsp    pdn_s  vdd    iovdd iovdd sg13_hv_pmos w=0.3u  l=18u   ng=1
xsc    iovdd  pdn_s  iovdd iovdd sg13_hv_pmos w=4u    l=2u    ng=1
xpdnb  iovdd iovss pdn_s pdn_b      hv_inv_x1
xpdn   iovdd iovss pdn_b pdn        hv_inv_x1

* override
xpum   iovdd iovss pu_m pu_lsb pdn_b hv_nand2_x1
xpdm   iovdd iovss pd_m pd_lsb pdn   hv_nor2_x1

* ring-side buffers
xpu1n  pu_1   pu_m   iovss iovss sg13_hv_nmos w=3u    l=0.45u ng=1
xpu1p  pu_1   pu_m   iovdd iovdd sg13_hv_pmos w=6u    l=0.45u ng=1
xpu2n  pu     pu_1   iovss iovss sg13_hv_nmos w=15u   l=0.45u ng=2
xpu2p  pu     pu_1   iovdd iovdd sg13_hv_pmos w=30u   l=0.45u ng=3
xpd1n  pd_1   pd_m   iovss iovss sg13_hv_nmos w=2u    l=0.45u ng=1
xpd1p  pd_1   pd_m   iovdd iovdd sg13_hv_pmos w=4u    l=0.45u ng=1
xpd2n  pd     pd_1   iovss iovss sg13_hv_nmos w=10u   l=0.45u ng=1
xpd2p  pd     pd_1   iovdd iovdd sg13_hv_pmos w=10u   l=0.45u ng=1
.ends predrv

* ---------------------------------------------------------------------------
* driver half of one copy: one gate stripe of each of the 8 fingers
* ---------------------------------------------------------------------------
* Each PMOS stripe is drawn as 3 devices in a row, so xmp has 24 fingers.
.subckt drvhalf iovdd iovss pad pu pd
xmp    pad    pu     iovdd iovdd sg13_hv_pmos w=192.48u l=0.45u ng=24
xmn    pad    pd     iovss iovss sg13_hv_nmos w=51.44u l=0.45u ng=8
.ends drvhalf

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
* With drop at 1, vdd falls from vdd_set to 0 over 1 to 2 us. With ramp at
* 1, iovdd rises from 0 over 10 us, the fastest ramp the library supports.
vvdd_set  vdd_set  0        dc {vdd_nom}
vdrop     drop     0        dc 0
bvdd      vdd_s    0        v = v(vdd_set) * (v(drop) > 0.5 ? min(1, max(0, 2 - time/1u)) : 1)
vvdd      vdd_s    vdd      0
vvss      vss      0        0
viovss    iovss    0        0
vramp     ramp     0        dc 0
biovdd    iovdd_s  0        v = {vddio} * (v(ramp) > 0.5 ? min(1, time/10u) : 1)
viovdd    iovdd_s  iovdd    0
vioa      iovdd    iovdd_a  0
viob      iovdd    iovdd_b  0

* ---------------------------------------------------------------------------
* inputs, scaled to vdd
* ---------------------------------------------------------------------------
* rows (c2p_en, c2p): (0,0) (0,1) (1,0) (1,1), then (1,0) again. With drop
* at 1 the inputs hold oe_set and do_set instead.
voe       oe_r     0        pwl(0 0 20n 0 20.1n 1)
vdo       do_r     0        pwl(0 0 10n 0 10.1n 1 20n 1 20.1n 0 30n 0 30.1n 1 40n 1 40.1n 0)
voe_set   oe_set   0        dc 0
vdo_set   do_set   0        dc 0
boe       c2p_en   0        v = v(vdd) * (v(drop) > 0.5 ? v(oe_set) : v(oe_r))
bdo       c2p      0        v = v(vdd) * (v(drop) > 0.5 ? v(do_set) : v(do_r))

* ---------------------------------------------------------------------------
* cell
* ---------------------------------------------------------------------------
xa      vdd vss iovdd_a iovss c2p c2p_en pu_a pd_a predrv
xb      vdd vss iovdd_b iovss c2p c2p_en pu_b pd_b predrv
xda     iovdd iovss pad pu_a pd_a drvhalf
xdb     iovdd iovss pad pu_b pd_b drvhalf

* ---------------------------------------------------------------------------
* pad load
* ---------------------------------------------------------------------------
* 100 kOhm to mid-rail marks the Z rows. It drops to 1 Ohm for the
* power-down run, where mid is a forced pad voltage.
cpad    pad      0        2p
rkeep   pad      mid      100k
bmid    mid_s    0        v = v(ramp) > 0.5 ? {vddio} * min(1, max(0, (time - 20u)/1u)) : {vddio}/2
vmid    mid_s    mid      0

.control
set num_threads=1
* Every analysis stops at 60000 points, 20 times the fewest of the longest
* (the 30 us ramp at 10 ns), and a stopped run fails.
stop after 60000

* ---------------------------------------------------------------------------
* static current, vdd up, OE low
* ---------------------------------------------------------------------------
op
let i = abs(i(vioa))
echo "static_on_a = $&i"
let i = abs(i(viob))
echo "static_on_b = $&i"

* ---------------------------------------------------------------------------
* power-down threshold, vdd falling
* ---------------------------------------------------------------------------
dc vvdd_set $&vdd_nom 0 -0.005
meas dc m_trip_a when v(xa.pdn)=vddio/2 rise=1
meas dc m_trip_b when v(xb.pdn)=vddio/2 rise=1
echo "pdn_trip_a = $&m_trip_a"
echo "pdn_trip_b = $&m_trip_b"
let m_v = (m_trip_a gt m_trip_b)*m_trip_a + (m_trip_a le m_trip_b)*m_trip_b + 0.05
set vdd_trip = "$&m_v"
set vdd_nom = "$&vdd_nom"
set vdd_low = "$&vdd_low"

* ---------------------------------------------------------------------------
* truth table and delays
* ---------------------------------------------------------------------------
* The table runs at nominal vdd, at vdd_low, and 50 mV above the higher
* power-down threshold, where the level shifters must already flip. A level
* counts as 1 above 90 % of vddio, 0 below 10 % and Z between 40 % and 60 %,
* and anything else fails the row.
foreach k 0 1 2
  if $k eq 0
    alter vvdd_set dc = $vdd_nom
    set name = truth_rows
  end
  if $k eq 1
    alter vvdd_set dc = $vdd_low
    set name = truth_rows_low
  end
  if $k eq 2
    alter vvdd_set dc = $vdd_trip
    set name = truth_rows_trip
  end
  tran 20p 50n
  compose want_pu values 1 1 1 0
  compose want_pd values 0 0 1 0
  compose want_pad values 0.5 0.5 0 1
  let vh = vddio
  let vl = vdd_nom
  let rows = 0
  let row = 0
  foreach t 9.5n 19.5n 29.5n 39.5n
    meas tran m_pua find v(pu_a) at=$t
    meas tran m_pub find v(pu_b) at=$t
    meas tran m_pda find v(pd_a) at=$t
    meas tran m_pdb find v(pd_b) at=$t
    meas tran m_pad find v(pad) at=$t
    let x = vector(5)
    let x[0] = m_pua/vh
    let x[1] = m_pub/vh
    let x[2] = m_pda/vh
    let x[3] = m_pdb/vh
    let x[4] = m_pad/vh
    let lv = (x gt 0.9) + 0.5*((x gt 0.4)*(x lt 0.6)) - 9*((x ge 0.1)*(x le 0.4) + (x ge 0.6)*(x le 0.9))
    let hit = (lv[0] eq want_pu[row])*(lv[1] eq want_pu[row])*(lv[2] eq want_pd[row])*(lv[3] eq want_pd[row])*(lv[4] eq want_pad[row])
    let rows = rows + hit
    let row = row + 1
  end
  echo "$name = $&rows"

  if $k eq 0
* c2p rises at 30 ns (pad rise) and falls at 40 ns (pad fall). Stage
* delays follow copy A, each from 50 % to 50 % of its own supply.
    set e = 0
    foreach edge rise fall
      if $e eq 0
        set t0 = 30n
        set a = fall
        set b = rise
      else
        set t0 = 40n
        set a = rise
        set b = fall
      end
      meas tran m_c2p when v(c2p)=vl/2 $b=1 from=$t0
      meas tran m_puc when v(xa.pu_c)=vl/2 $a=1 from=$t0
      meas tran m_pulsb when v(xa.pu_lsb)=vh/2 $b=1 from=$t0
      meas tran m_pum when v(xa.pu_m)=vh/2 $a=1 from=$t0
      meas tran m_pu when v(pu_a)=vh/2 $a=1 from=$t0
      meas tran m_pdc when v(xa.pd_c)=vl/2 $a=1 from=$t0
      meas tran m_pdlsb when v(xa.pd_lsb)=vh/2 $b=1 from=$t0
      meas tran m_pdm when v(xa.pd_m)=vh/2 $a=1 from=$t0
      meas tran m_pd when v(pd_a)=vh/2 $a=1 from=$t0
      meas tran m_pad when v(pad)=vh/2 $b=1 from=$t0
      let d = m_pad - m_c2p
      echo "delay_$edge = $&d"
      let d = m_puc - m_c2p
      echo "{$edge}_pu_core = $&d"
      let d = m_pulsb - m_puc
      echo "{$edge}_pu_shift = $&d"
      let d = m_pum - m_pulsb
      echo "{$edge}_pu_override = $&d"
      let d = m_pu - m_pum
      echo "{$edge}_pu_buffer = $&d"
      let d = m_pad - m_pu
      echo "{$edge}_pu_driver = $&d"
      let d = m_pdc - m_c2p
      echo "{$edge}_pd_core = $&d"
      let d = m_pdlsb - m_pdc
      echo "{$edge}_pd_shift = $&d"
      let d = m_pdm - m_pdlsb
      echo "{$edge}_pd_override = $&d"
      let d = m_pd - m_pdm
      echo "{$edge}_pd_buffer = $&d"
* break: time from one driver turning off to the other turning on
      if $e eq 0
        let d = m_pu - m_pd
      else
        let d = m_pd - m_pu
      end
      echo "{$edge}_break = $&d"
      set e = 1
    end
  end
end

* ---------------------------------------------------------------------------
* vdd removed while driving
* ---------------------------------------------------------------------------
* OE is held high with c2p high, then low. vdd falls over 1 to 2 us and the
* state is read at 5 us. The level shifters keep the state that would turn
* one driver on, and the control must still hold PU high and PD low.
alter vvdd_set dc = $vdd_nom
alter vdrop dc = 1
alter voe_set dc = 1
foreach level 1 0
  alter vdo_set dc = $level
  tran 10n 6u
  meas tran m_vh find v(iovdd) at=5u
  meas tran m_pua find v(pu_a) at=5u
  meas tran m_pub find v(pu_b) at=5u
  meas tran m_pda find v(pd_a) at=5u
  meas tran m_pdb find v(pd_b) at=5u
  if $level eq 1
    set case = drop_high
    meas tran m_ls find v(xa.pu_ls) at=5u
    echo "drop_high_pu_ls_a = $&m_ls"
  else
    set case = drop_low
    meas tran m_ls find v(xa.pd_lsb) at=5u
    echo "drop_low_pd_lsb_a = $&m_ls"
  end
  let g = m_vh - m_pua
  echo "{$case}_pu_gap_a = $&g"
  let g = m_vh - m_pub
  echo "{$case}_pu_gap_b = $&g"
  echo "{$case}_pd_a = $&m_pda"
  echo "{$case}_pd_b = $&m_pdb"
end

* ---------------------------------------------------------------------------
* vdd absent, iovdd first
* ---------------------------------------------------------------------------
* iovdd ramps over 0 to 10 us with the pad held low, the state is read at
* 19 us, the pad is raised to vddio over 20 to 21 us and read again at 30 us.
alter vdrop dc = 0
alter vvdd_set dc = 0
alter rkeep = 1
alter vramp dc = 1
tran 10n 30u
meas tran m_vh find v(iovdd) at=19u
meas tran m_pua find v(pu_a) at=19u
meas tran m_pub find v(pu_b) at=19u
let g = m_vh - m_pua
echo "off_pu_gap_a = $&g"
let g = m_vh - m_pub
echo "off_pu_gap_b = $&g"
meas tran m_pda find v(pd_a) at=19u
meas tran m_pdb find v(pd_b) at=19u
echo "off_pd_a = $&m_pda"
echo "off_pd_b = $&m_pdb"
let i_a = abs(i(vioa))
let i_b = abs(i(viob))
let i_pad = abs(i(vmid))
meas tran m_ia find i_a at=19u
meas tran m_ib find i_b at=19u
echo "static_off_a = $&m_ia"
echo "static_off_b = $&m_ib"
meas tran m_ipad find i_pad at=19u
echo "off_pad_i_low = $&m_ipad"
meas tran m_ipad find i_pad at=30u
echo "off_pad_i_high = $&m_ipad"
let gap_a = v(iovdd) - v(pu_a)
let gap_b = v(iovdd) - v(pu_b)
meas tran m_g max gap_a from=0 to=19u
echo "ramp_pu_gap_a = $&m_g"
meas tran m_g max gap_b from=0 to=19u
echo "ramp_pu_gap_b = $&m_g"
meas tran m_g max v(pd_a) from=0 to=19u
echo "ramp_pd_a = $&m_g"
meas tran m_g max v(pd_b) from=0 to=19u
echo "ramp_pd_b = $&m_g"
meas tran m_ipad max i_pad from=0 to=19u
echo "ramp_pad_i = $&m_ipad"
.endc

.end
