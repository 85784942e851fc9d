* ---------------------------------------------------------------------------
* reapia_ota.spice  folded-cascode OTA with output chopper CH3
* ---------------------------------------------------------------------------
.subckt reapia_ota vdd vss vgp vgn outp outn q qb qc qs ibo cmfb en enb

* bias from ibo, 1.25 uA units
xmb0   ibo   ibo   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=4   m=4   ; ibo diode, 4 units
xmb1   nb    ibo   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58                  ; one unit into the nmos master
xmb2   vcn   ibo   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58                  ; one unit into the vcn stack
xmb9   ns    ibo   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58                  ; one unit into the sink master
xmb6   nb    nb    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=1.25 ad=0.725  as=0.725  pd=5.58   ps=5.58                  ; tail master, one unit
xmb10  ns    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58                  ; sink master, one long unit
xmb4   vcp   ibo   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58                  ; one unit into the vcp resistor

* cascode gates
xmb5   vcn   vcn   xn    vss  sky130_fd_pr__nfet_01v8 w=3.5   l=1    ad=1.015  as=1.015  pd=7.58   ps=7.58                  ; cascode density at 1.25 uA
xmb7   xn    vcn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=7    ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; triode foot, sink vds near 0.34 V
* pmos cascode gate referred to vss, not vdd: the cascode sources sit near 1.4 V
* for the 1.2 V full-scale output, and supply above 1.62 V goes to the pmos sources,
* whose output conductance times the cascodes' Vt difference is their offset share.
* One bias unit into res_high_po gives a PTAT drop, as the cascode's 4 kT/q needs.
xrcp   vcp   vss   vss        sky130_fd_pr__res_high_po_0p35 l=250                                                      ; vcp 0.28 V at tt, source vsd 0.19 V at ss_cold to 0.49 V at ff_hot

* input pair
xm1    da    vgp   tail  vss  sky130_fd_pr__nfet_01v8 w=120   l=0.6  ad=34.8   as=34.8   pd=240.6  ps=240.6                 ; 72 um2 for offset, weak inversion for gm
xm2    db    vgn   tail  vss  sky130_fd_pr__nfet_01v8 w=120   l=0.6  ad=34.8   as=34.8   pd=240.6  ps=240.6                 ; 72 um2 for offset, weak inversion for gm

* input-pair cascodes: they hold da and db still while the folding nodes fa and
* fb step by the pmos cascodes' Vt difference at every chop edge, so that step no
* longer reaches vg through the pair's gate-drain capacitance (review C1)
xm11   fa    vbc   da    vss  sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58                 ; weak inversion at 30 uA, vgs below the diode's
xm12   fb    vbc   db    vss  sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58                 ; weak inversion at 30 uA, vgs below the diode's
* their gate rides the tail by one diode drop, so the pair's vds tracks the input
* common mode, process and temperature
xmb11  vbc   ibo   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58                  ; one unit into the level-shift diode
xmb12  vbc   vbc   tail  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; narrow and long, vgs about 0.25 V above the cascodes' for pair vds
xm0    tail  nb    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=1.25 ad=0.725  as=0.725  pd=5.58   ps=5.58   mult=50  m=50  ; 60 uA tail, gm1 560 uS

* pmos sources, gate from cmfb
xm3_1  fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 36 uA, unit 1 of 32, 63 um2 for offset, low vdsat
xm3_2  fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 2 of 32, separate mismatch draw
xm3_3  fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 3 of 32, separate mismatch draw
xm3_4  fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 4 of 32, separate mismatch draw
xm3_5  fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 5 of 32, separate mismatch draw
xm3_6  fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 6 of 32, separate mismatch draw
xm3_7  fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 7 of 32, separate mismatch draw
xm3_8  fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 8 of 32, separate mismatch draw
xm3_9  fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 9 of 32, separate mismatch draw
xm3_10 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 10 of 32, separate mismatch draw
xm3_11 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 11 of 32, separate mismatch draw
xm3_12 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 12 of 32, separate mismatch draw
xm3_13 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 13 of 32, separate mismatch draw
xm3_14 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 14 of 32, separate mismatch draw
xm3_15 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 15 of 32, separate mismatch draw
xm3_16 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 16 of 32, separate mismatch draw
xm3_17 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 17 of 32, separate mismatch draw
xm3_18 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 18 of 32, separate mismatch draw
xm3_19 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 19 of 32, separate mismatch draw
xm3_20 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 20 of 32, separate mismatch draw
xm3_21 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 21 of 32, separate mismatch draw
xm3_22 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 22 of 32, separate mismatch draw
xm3_23 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 23 of 32, separate mismatch draw
xm3_24 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 24 of 32, separate mismatch draw
xm3_25 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 25 of 32, separate mismatch draw
xm3_26 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 26 of 32, separate mismatch draw
xm3_27 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 27 of 32, separate mismatch draw
xm3_28 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 28 of 32, separate mismatch draw
xm3_29 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 29 of 32, separate mismatch draw
xm3_30 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 30 of 32, separate mismatch draw
xm3_31 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 31 of 32, separate mismatch draw
xm3_32 fa    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 32 of 32, separate mismatch draw
xm4_1  fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 36 uA, unit 1 of 32, 63 um2 for offset, low vdsat
xm4_2  fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 2 of 32, separate mismatch draw
xm4_3  fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 3 of 32, separate mismatch draw
xm4_4  fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 4 of 32, separate mismatch draw
xm4_5  fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 5 of 32, separate mismatch draw
xm4_6  fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 6 of 32, separate mismatch draw
xm4_7  fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 7 of 32, separate mismatch draw
xm4_8  fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 8 of 32, separate mismatch draw
xm4_9  fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 9 of 32, separate mismatch draw
xm4_10 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 10 of 32, separate mismatch draw
xm4_11 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 11 of 32, separate mismatch draw
xm4_12 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 12 of 32, separate mismatch draw
xm4_13 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 13 of 32, separate mismatch draw
xm4_14 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 14 of 32, separate mismatch draw
xm4_15 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 15 of 32, separate mismatch draw
xm4_16 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 16 of 32, separate mismatch draw
xm4_17 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 17 of 32, separate mismatch draw
xm4_18 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 18 of 32, separate mismatch draw
xm4_19 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 19 of 32, separate mismatch draw
xm4_20 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 20 of 32, separate mismatch draw
xm4_21 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 21 of 32, separate mismatch draw
xm4_22 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 22 of 32, separate mismatch draw
xm4_23 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 23 of 32, separate mismatch draw
xm4_24 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 24 of 32, separate mismatch draw
xm4_25 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 25 of 32, separate mismatch draw
xm4_26 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 26 of 32, separate mismatch draw
xm4_27 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 27 of 32, separate mismatch draw
xm4_28 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 28 of 32, separate mismatch draw
xm4_29 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 29 of 32, separate mismatch draw
xm4_30 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 30 of 32, separate mismatch draw
xm4_31 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 31 of 32, separate mismatch draw
xm4_32 fb    cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit 32 of 32, separate mismatch draw

* top ch3, one pair at a time from the core's phase latch
xs1    ca    qb    fa    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58                  ; straight, 5 mV drop
xs2    cb    qb    fb    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58                  ; straight, 5 mV drop
xs3    cb    q     fa    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58                  ; crossed, 5 mV drop
xs4    ca    q     fb    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58                  ; crossed, 5 mV drop

* pmos cascodes
xm5    outn  vcp   ca    vdd  sky130_fd_pr__pfet_01v8 w=33    l=1    ad=9.57   as=9.57   pd=66.58  ps=66.58                 ; weak inversion at 6 uA, small vdsat
xm6    outp  vcp   cb    vdd  sky130_fd_pr__pfet_01v8 w=33    l=1    ad=9.57   as=9.57   pd=66.58  ps=66.58                 ; weak inversion at 6 uA, small vdsat

* nmos cascodes
xm7    outn  vcn   ga    vss  sky130_fd_pr__nfet_01v8 w=17    l=1    ad=4.93   as=4.93   pd=34.58  ps=34.58                 ; weak inversion at 6 uA, small vdsat
xm8    outp  vcn   gb    vss  sky130_fd_pr__nfet_01v8 w=17    l=1    ad=4.93   as=4.93   pd=34.58  ps=34.58                 ; weak inversion at 6 uA, small vdsat

* bottom ch3, the same latch inverted
xs5    ga    qs    sa    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58                  ; straight, 3 mV drop
xs6    gb    qs    sb    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58                  ; straight, 3 mV drop
xs7    gb    qc    sa    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58                  ; crossed, 3 mV drop
xs8    ga    qc    sb    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58                  ; crossed, 3 mV drop

* nmos sinks
xm9_1  sa    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 1 of 5, 6 uA, long for low gm and noise
xm9_2  sa    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 2 of 5, separate mismatch draw
xm9_3  sa    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 3 of 5, separate mismatch draw
xm9_4  sa    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 4 of 5, separate mismatch draw
xm9_5  sa    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 5 of 5, separate mismatch draw
xm10_1 sb    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 1 of 5, 6 uA, long for low gm and noise
xm10_2 sb    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 2 of 5, separate mismatch draw
xm10_3 sb    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 3 of 5, separate mismatch draw
xm10_4 sb    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 4 of 5, separate mismatch draw
xm10_5 sb    ns    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit 5 of 5, separate mismatch draw

* power-down
xe1    ibo   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, gate clamp only, xrcp then pulls vcp to vss
xe3    nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, gate clamp only
xe4    vcn   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, gate clamp only
xe7    ns    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, gate clamp only
xe8    vbc   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, gate clamp only
xe5    outp  enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58                  ; pulls 25 pF (bank and load) down in a few us
xe6    outn  enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58                  ; pulls 25 pF (bank and load) down in a few us

.ends
