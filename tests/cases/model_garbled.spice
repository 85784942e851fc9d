* model_garbled.spice  a unit cap whose width is not a number (test case)
.subckt reapia_capnet_cu top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=3.3.9 l=3.39
.ends
