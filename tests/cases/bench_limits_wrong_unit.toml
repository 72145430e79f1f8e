[[spec]]
name   = "inout_16ma_drive_iol"
min    = 16
unit   = "mA"

[[spec]]
name   = "inout_16ma_toggle"
min    = 75000
unit   = "kHz"
