[[spec]]
name   = "inout_16ma_drive_iol"
min    = 16
unit   = "mA"
