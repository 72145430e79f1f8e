* rhio_filler_5: written by padring from its device list
.subckt rhio_filler_5 iovdd iovss vdd vss
.ends rhio_filler_5
