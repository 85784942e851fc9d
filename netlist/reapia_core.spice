* ---------------------------------------------------------------------------
* reapia_core.spice  chopped ota core with cmfb and power-down
* ---------------------------------------------------------------------------
.include reapia_ota.spice
.include reapia_cmfb.spice

.subckt reapia_core vdd vss vgp vgn outp outn vcm phi1 phi2 ibo ibc en

* local inverters
xi1    enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, low leakage
xi2    enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26                  ; twice the nmos

* ch3 phase latch, set by phi1 and reset by phi2, cleared to phase 1 while en is low
* CH3 changes pairs at the rising edge of the next phase, with one gate delay of
* overlap. With both pairs on through the whole 15 ns gap, the two cascodes shared
* one source and split its current by their Vt difference, a DC output error.
xl1    q     phi2  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; reset
xl2    q     qb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; hold
xl3    ql    phi2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.5  ad=0.4872 as=0.4872 pd=3.94   ps=3.94                  ; series pair, four times the nmos
xl4    q     qb    ql    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.5  ad=0.4872 as=0.4872 pd=3.94   ps=3.94                  ; series pair, four times the nmos
xl5    qb    phi1  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; set
xl6    qb    q     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; hold
xl7    qbl   phi1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.5  ad=0.4872 as=0.4872 pd=3.94   ps=3.94                  ; series pair, four times the nmos
xl8    qb    q     qbl   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.5  ad=0.4872 as=0.4872 pd=3.94   ps=3.94                  ; series pair, four times the nmos
xl9    qb    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; clear while en is low: qb low, q high through xl3 and xl4 (phi2 low in sleep)
xi3    qc    q     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; drives two 1 um switch gates
xi4    qc    q     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26                  ; twice the nmos
xi5    qs    qb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; drives two 1 um switch gates
xi6    qs    qb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26                  ; twice the nmos

* ota and cmfb
xo  vdd vss vgp vgn outp outn q qb qc qs ibo cmfb en enb reapia_ota
xc  vdd vss outp outn vcm ibc cmfb en enb reapia_cmfb

.ends
