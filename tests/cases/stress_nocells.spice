* stress_nocells.spice  a netlist with no switch cell: no device to read
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends

.subckt wrap a b on onb vdd vss
xi on onbx vdd vss inv
.ends
