* ---------------------------------------------------------------------------
* reapia_bias.spice  constant-gm bias with start-up and power-down
* ---------------------------------------------------------------------------

.subckt reapia_bias vdd vss en ibo ibc bgood

* local enable inverse
xmie1   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; minimum logic, L for sleep leakage
xmie2   enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; minimum logic, L for sleep leakage

* beta multiplier core
xmp1    np    np    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 2.5 uA, wide to keep Vsg near 1.1 V for ss_cold headroom
xmp2    n1    np    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; equal to xmp1, Vsd close to xmp1's
xmn1    n1    n1    vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6      ; gm/Id about 21 at 2.5 uA, like the input pair
xmn2    np    n1    ns    vss  sky130_fd_pr__nfet_01v8 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.6 ps=16.6    ; K = 8 units of xmn1, about 75 mV across R
xra1   ns    a1    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; R = 21 units sets 2.5 uA, gm of xmn1 tracks 1/R
xra2   a1    a2    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra3   a2    a3    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra4   a3    a4    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra5   a4    a5    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra6   a5    a6    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra7   a6    a7    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra8   a7    a8    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra9   a8    a9    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra10  a9    a10   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra11  a10   a11   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra12  a11   a12   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra13  a12   a13   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra14  a13   a14   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra15  a14   a15   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra16  a15   a16   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra17  a16   a17   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra18  a17   a18   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra19  a18   a19   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra20  a19   a20   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xra21  a20   vss   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit

* output cascode gate
xmp3    vcn   np    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58               ; quarter of xmp1, 0.6 uA
xmn3    vcn   vcn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42           ; weak diode: vcn near 1 V, output sources near 0.4 V

* output mirrors
xmn4    so    n1    vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.6 ps=16.6      ; 2 x xmn1, 5 uA
xmn5    ibo   vcn   so    vss  sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6      ; cascode, output resistance for 0.8 to 1.4 V
xmn6    sc    n1    vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.6 ps=16.6      ; 2 x xmn1, 5 uA
xmn7    ibc   vcn   sc    vss  sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6      ; cascode, output resistance for 0.8 to 1.4 V

* bias-good comparator
xmp4    c     np    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 1.25 x xmp1 against a replica of xmn2 and R
xmn8    c     n1    nr    vss  sky130_fd_pr__nfet_01v8 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.6 ps=16.6    ; replica of xmn2: sinks more than xmp4 until near final
xrb1   nr    b1    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; replica of R
xrb2   b1    b2    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb3   b2    b3    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb4   b3    b4    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb5   b4    b5    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb6   b5    b6    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb7   b6    b7    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb8   b7    b8    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb9   b8    b9    vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb10  b9    b10   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb11  b10   b11   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb12  b11   b12   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb13  b12   b13   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb14  b13   b14   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb15  b14   b15   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb16  b15   b16   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb17  b16   b17   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb18  b17   b18   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb19  b18   b19   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb20  b19   b20   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit
xrb21  b20   vss   vss  sky130_fd_pr__res_high_po_2p85 l=11                                                    ; unit

* bias-good logic
xmi1    x     c     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; minimum logic, L for sleep leakage
xmi2    x     c     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; minimum logic, L for sleep leakage
xmi3    bgood x     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; minimum logic, L for sleep leakage
xmi4    bgood x     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; minimum logic, L for sleep leakage

* start-up injector, off once good
xmi5    t     bgood vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; nor of bgood and enb, minimum logic
xmi6    ngood enb   t     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; nor of bgood and enb, minimum logic
xmi7    ngood bgood vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; nor of bgood and enb, minimum logic
xmi8    ngood enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; nor of bgood and enb, minimum logic
xms1    vdd   ngood n1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42            ; long: limits injection and overshoot

* power-down clamps
xmd1    np    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; PMOS gates to vdd
xmd2    n1    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; NMOS and mirror gates to vss
xmd3    vcn   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; cascode gates to vss
xmd4    so    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; cascode source to vss
xmd5    sc    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; cascode source to vss
xmd6    c     enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42          ; comparator to not good

.ends reapia_bias
