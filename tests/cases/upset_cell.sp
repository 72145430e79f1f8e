* upset_cell: an inverter in a subcircuit and a diode, for the node list
.subckt inv vdd vss a y
Xn y a mid vss sg13_hv_nmos w=1u l=0.45u
Xm mid a vss vss sg13_hv_nmos w=1u l=0.45u
Xp y a vdd vdd sg13_hv_pmos w=2u l=0.45u
.ends inv
.subckt cell vdd vss in out
Xinv vdd vss in out inv
Xd vss out dantenna w=1u l=1u
C1 out vss 1f
.ends cell
