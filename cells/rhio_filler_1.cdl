* rhio_filler_1: written by padring from its device list
.subckt rhio_filler_1 iovdd iovss vdd vss
.ends rhio_filler_1
