* ---------------------------------------------------------------------------
* reapia_cmfb.spice  continuous-time cmfb, degenerated gate-sensing pairs
* ---------------------------------------------------------------------------
.subckt reapia_cmfb vdd vss outp outn vcm ibc cmfb en enb

* bias from ibc, 1.25 uA units
xmc0   ibc   ibc   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=4   m=4   ; ibc diode, 4 units
xmc1   nc    ibc   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58                  ; one unit into the tail master
xmc2   nc    nc    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=1.25 ad=0.725  as=0.725  pd=5.58   ps=5.58                  ; tail master, one unit

* sense pair, outp against vcm
xma1   vdd   outp  sa1   vss  sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58                 ; deep weak inversion, tail stays saturated
xma2   cmfb  vcm   sa2   vss  sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58                 ; deep weak inversion, tail stays saturated
xra1   sa1   ra    vss        sky130_fd_pr__res_high_po_0p35 l=150  ; 150 kOhm, half the degeneration
xra2   ra    sa2   vss        sky130_fd_pr__res_high_po_0p35 l=150  ; 300 kOhm x 1.25 uA covers 0.35 V a side
xma3   sa1   nc    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=1.25 ad=0.725  as=0.725  pd=5.58   ps=5.58                  ; split tail, one unit
xma4   sa2   nc    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=1.25 ad=0.725  as=0.725  pd=5.58   ps=5.58                  ; split tail, one unit

* sense pair, outn against vcm
xmb1   vdd   outn  sb1   vss  sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58                 ; deep weak inversion, tail stays saturated
xmb2   cmfb  vcm   sb2   vss  sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58                 ; deep weak inversion, tail stays saturated
xrb1   sb1   rb    vss        sky130_fd_pr__res_high_po_0p35 l=150  ; 150 kOhm, half the degeneration
xrb2   rb    sb2   vss        sky130_fd_pr__res_high_po_0p35 l=150  ; 300 kOhm x 1.25 uA covers 0.35 V a side
xmb3   sb1   nc    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=1.25 ad=0.725  as=0.725  pd=5.58   ps=5.58                  ; split tail, one unit
xmb4   sb2   nc    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=1.25 ad=0.725  as=0.725  pd=5.58   ps=5.58                  ; split tail, one unit

* output diode, 2 units against 20 in each ota source
xmd    cmfb  cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=2   m=2   ; 2.5 uA from both vcm devices

* power-down
xe1    ibc   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, gate clamp only
xe2    cmfb  en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, gate clamp only
xe3    nc    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42                  ; minimum, gate clamp only

.ends
