* sizing_finger: drive current and gate charge of one driver finger
* ---------------------------------------------------------------------------
* parameters
* ---------------------------------------------------------------------------
* nmos_w and pmos_w are the widths of one device. A finger has two gate
* stripes, and every PMOS stripe is split into pmos_rows devices, so the NMOS
* finger is 2*nmos_w wide and the PMOS finger 2*pmos_rows*pmos_w.
.param vddio     = 3.0
.param vout_low  = 0.4
.param length    = 0.45u
.param nmos_w    = 6.20u
.param pmos_w    = 7.85u
.param pmos_rows = 3

.lib cornerMOShv.lib mos_ss
.temp 125

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
vdd    vddio  0      'vddio'
vnout  nout   0      'vout_low'
vpout  pout   0      'vddio - vout_low'

* ---------------------------------------------------------------------------
* NMOS finger sinking at VOL
* ---------------------------------------------------------------------------
xna    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xnb    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1

* ---------------------------------------------------------------------------
* PMOS finger sourcing at VOH
* ---------------------------------------------------------------------------
xpa    pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1 m=pmos_rows
xpb    pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1 m=pmos_rows

* ---------------------------------------------------------------------------
* gate charge
* ---------------------------------------------------------------------------
* Each gate is ramped from 0 to vddio with drain, source and bulk held on
* the rail of its own driver, and the charge drawn over the ramp divided by
* vddio gives the large-signal gate capacitance of one finger.
vgate  gate   0      pulse(0 'vddio' 0.1n 1n 1n 10n 20n)
vcn    gate   gaten  0
vcp    gate   gatep  0
xqna   0      gaten  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xqnb   0      gaten  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xqpa   vddio  gatep  vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1 m=pmos_rows
xqpb   vddio  gatep  vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1 m=pmos_rows

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
set numdgt=7
* 20 times the 300 points of the gate ramp
stop after 6000

op
let finger_nmos_current = -i(vnout)
let finger_pmos_current = i(vpout)
print finger_nmos_current
print finger_pmos_current

tran 5p 1.5n 0 5p
meas tran gate_charge_nmos integ i(vcn) from=0 to=1.5n
meas tran gate_charge_pmos integ i(vcp) from=0 to=1.5n
meas tran gate_swing find v(gate) at=1.4n
let finger_nmos_gate_cap = abs(gate_charge_nmos) / gate_swing
let finger_pmos_gate_cap = abs(gate_charge_pmos) / gate_swing
print finger_nmos_gate_cap
print finger_pmos_gate_cap
.endc

.end
