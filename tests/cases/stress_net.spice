* ---------------------------------------------------------------------------
* stress_net.spice  small netlist for the device-voltage tests: one switch cell
* (an nfet and a pfet with its own well) inside a wrapper, beside a logic cell
* whose devices are not read
* ---------------------------------------------------------------------------
.subckt reapia_capnet_tgs a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; switch nfet
xp a onb b nw  sky130_fd_pr__pfet_01v8 w=0.42
+ l=0.15                                             ; switch pfet, well nw
xc a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1            ; not a MOSFET
.ends

.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends

.subckt wrap a b on onb vdd vss
xs a b on onb vdd vss reapia_capnet_tgs
xi on onbx vdd vss inv
.ends
