* ---------------------------------------------------------------------------
* reapia_core.spice  chopped ota core with cmfb and power-down
* ---------------------------------------------------------------------------
.include reapia_ota.spice
.include reapia_cmfb.spice

.subckt reapia_core vdd vss vgp vgn outp outn vcm phi1 phi2 ibo ibc en

* local inverters
xi1    enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, low leakage
xi2    enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26                  ; twice the nmos
xi3    phi1b phi1  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; drives four 1 um switch gates
xi4    phi1b phi1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26                  ; twice the nmos
xi5    phi2b phi2  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; drives four 1 um switch gates
xi6    phi2b phi2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26                  ; twice the nmos

* ota and cmfb
xo  vdd vss vgp vgn outp outn phi1 phi2 phi1b phi2b ibo cmfb en enb reapia_ota
xc  vdd vss outp outn vcm ibc cmfb en enb reapia_cmfb

.ends
