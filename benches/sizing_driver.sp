* sizing_driver: drive current of a whole driver of eight fingers
* ---------------------------------------------------------------------------
* parameters
* ---------------------------------------------------------------------------
* Every device of the driver is its own instance: two NMOS devices per
* finger, and three PMOS rows in each of the two gate stripes of a finger.
.param vddio     = 3.0
.param vout_low  = 0.4
.param length    = 0.45u
.param nmos_w    = 6.20u
.param pmos_w    = 7.85u

.lib cornerMOShv.lib mos_ss
.temp 125

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
vdd    vddio  0      'vddio'
vnout  nout   0      'vout_low'
vpout  pout   0      'vddio - vout_low'

* ---------------------------------------------------------------------------
* NMOS driver sinking at VOL
* ---------------------------------------------------------------------------
xn1a    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn1b    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn2a    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn2b    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn3a    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn3b    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn4a    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn4b    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn5a    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn5b    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn6a    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn6b    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn7a    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn7b    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn8a    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1
xn8b    nout   vddio  0      0      sg13_hv_nmos w=nmos_w l=length ng=1

* ---------------------------------------------------------------------------
* PMOS driver sourcing at VOH
* ---------------------------------------------------------------------------
xp1a1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp1a2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp1a3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp1b1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp1b2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp1b3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp2a1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp2a2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp2a3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp2b1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp2b2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp2b3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp3a1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp3a2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp3a3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp3b1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp3b2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp3b3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp4a1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp4a2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp4a3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp4b1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp4b2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp4b3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp5a1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp5a2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp5a3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp5b1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp5b2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp5b3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp6a1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp6a2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp6a3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp6b1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp6b2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp6b3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp7a1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp7a2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp7a3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp7b1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp7b2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp7b3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp8a1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp8a2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp8a3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp8b1   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp8b2   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1
xp8b3   pout   0      vddio  vddio  sg13_hv_pmos w=pmos_w l=length ng=1

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
set numdgt=7

op
let driver_nmos_current = -i(vnout)
let driver_pmos_current = i(vpout)
print driver_nmos_current
print driver_pmos_current
.endc

.end
