* rhio_filler_10: written by padring from its device list
.subckt rhio_filler_10 iovdd iovss vdd vss
.ends rhio_filler_10
