kind = "inout"

[driver]
nmos_fingers  = 8
pmos_fingers  = 8
nmos_finger_w = 6.2
pmos_finger_w = 9.4
nmos_l        = 0.45
pmos_l        = 0.45 0.5
pmos_rows     = 3

[guard]
ring_width = 1.0
ring_space = 2

[predriver]
ls_nmos_w  = 2.0
buf_stages = 3
