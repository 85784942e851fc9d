* ---------------------------------------------------------------------------
* reapia_seqpwr.spice  supply header, delayed enable and output clamps of the
* test-mode sequencer
* ---------------------------------------------------------------------------
* Ports, in order:
*   vdd   supply
*   vss   ground
*   en    the amplifier's enable pin
*   vvdd  the sequencer's virtual rail (its cells' VPWR and VPB)
*   ens   delayed enable, to the sequencer's en pin: rises only after vvdd is
*         up, so the sequencer's asynchronous clear (en and test both high to
*         release) holds its flip-flops while the rail comes up, whatever test
*         is; falls within a few gate delays of en
*   d0 to d4  the sequencer's outputs gout[0], gout[1], gout[2], lsel and
*         strobe, each clamped to vss while en is low, so the amplifier's pins
*         g0 to g2 and lsel sit at vss in sleep
*
* The sequencer keeps no state in sleep (it clears while en or test is low),
* so the header cuts it from vdd and a discharge device holds its rail at vss:
* in sleep every gate of the sequencer sits at a rail, and its off current is
* the header's at the full supply across it. Sizes follow from the seqpwr
* bench (domain stand-in from the flow's power report) and the header's off
* current at ff_hot.

.subckt reapia_seqpwr vdd vss en vvdd ens d0 d1 d2 d3 d4

* local enable inverse: header gate, rail discharge, delay driver and clamps
xmi1    enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum logic, L for sleep leakage; about 40 fF of gates, edges within 3 ns at ss_cold
xmi2    enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum logic, L for sleep leakage

* supply header and rail discharge
xmh     vvdd  enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; L 0.5: off current a few pA/um at ff_hot (52 nA/um at L 0.15); W 4: 3.2 kOhm at ss_cold, rail up in well under a chop period
xmd     vvdd  enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; empties the rail within a microsecond after en falls, then holds it at vss

* rail decoupling
* The domain's switching charge at a clock edge, about 0.5 pF x vdd (flow power
* report at 1 MHz), comes from these caps: the header cannot deliver it in the
* few ns of an edge.
xcd1    vvdd  vss  sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7                                                ; 2 pF; five units keep the edge droop near 5% of vdd
xcd2    vvdd  vss  sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7                                                ; 2 pF, unit
xcd3    vvdd  vss  sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7                                                ; 2 pF, unit
xcd4    vvdd  vss  sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7                                                ; 2 pF, unit
xcd5    vvdd  vss  sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7                                                ; 2 pF, unit

* enable delay: x charges through R while en is high and is emptied at once
* when en falls
xmdp    r0    enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum, its on resistance small against R
xrd1    r0    r1    vss  sky130_fd_pr__res_high_po_0p35 l=110                                            ; R about 440 kOhm in four units (110 kOhm each at tt), with the 2 pF: ens 0.4 to 0.65 us after en, three times the rail's rise or more
xrd2    r1    r2    vss  sky130_fd_pr__res_high_po_0p35 l=110                                            ; unit
xrd3    r2    r3    vss  sky130_fd_pr__res_high_po_0p35 l=110                                            ; unit
xrd4    r3    x     vss  sky130_fd_pr__res_high_po_0p35 l=110                                            ; unit
xmdn    x     enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; empties the 2 pF in tens of ns
xcx     x     vss  sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7                                                ; 2 pF

* ens = en and x: rises on the delayed x, falls with en itself
* en drives the bottom device: with x there, x's fall after en coupled the
* floating stack node to -0.1 V, 2.08 V across the top device for 1.5 us at
* ff_hot (the seqpwr deck rerun at reltol 1e-5 with every node saved)
xma1    ensb  x     na    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; nand of en and x, minimum logic
xma2    na    en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; nand, minimum logic
xma3    ensb  en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; nand, minimum logic
xma4    ensb  x     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; nand, minimum logic
xma5    ens   ensb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; inverter into one input pin, minimum logic
xma6    ens   ensb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; inverter, minimum logic

* output clamps, on while en is low
xmc0    d0    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; gout[0]: holds the pin at vss in sleep, where the sequencer drives nothing; off, a few pA
xmc1    d1    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; gout[1], the same
xmc2    d2    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; gout[2], the same
xmc3    d3    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; lsel, the same
xmc4    d4    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; strobe, the same

.ends reapia_seqpwr
