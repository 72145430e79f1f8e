* rhio_filler_2: written by padring from its device list
.subckt rhio_filler_2 iovdd iovss vdd vss
.ends rhio_filler_2
