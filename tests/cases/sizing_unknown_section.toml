kind = "inout"

[driver]
nmos_fingers  = 8
pmos_fingers  = 8
nmos_finger_w = 6.2
pmos_finger_w = 9.4
nmos_l        = 0.45
pmos_l        = 0.45
pmos_rows     = 3

[guard]
ring_width = 1.0
ring_space = 2

[predriver]
ls_nmos_w       = 2.0
ls_nmos_fingers = 3
ls_pmos_w       = 0.5
gate_nmos_w     = 1.12
gate_pmos_w     = 1.19
gate_l          = 0.45
pu1_nmos_w      = 3.0
pu1_pmos_w      = 6.0
pu_nmos_w       = 7.5
pu_nmos_fingers = 2
pu_pmos_w       = 10.0
pu_pmos_fingers = 3
pd1_nmos_w      = 2.0
pd1_pmos_w      = 4.0
pd_nmos_w       = 10.0
pd_pmos_w       = 10.0
sense_w         = 0.4
sense_l         = 3.0
pull_w          = 0.3
pull_l          = 18.0
cap_w           = 4.0
cap_l           = 2.0

[receiver]
rppd_w       = 2.0
rppd_l       = 2.5
clamp_nmos_w       = 2.0
clamp_nmos_fingers = 2
dp_w         = 4.0
dp_l         = 0.8
st_nmos_w    = 2.0
st_pmos_w    = 4.0
st_fb_nmos_w = 0.8
st_fb_pmos_w = 3.0
st_l         = 0.45
down_nmos_w  = 1.0
down_pmos_w  = 3.0

[clamp]
nmos_w = 1000.0
