* ---------------------------------------------------------------------------
* reapia_ladder.spice  res_high_po reference ladder with cut switch
* ---------------------------------------------------------------------------

.subckt reapia_ladder vdd vss ref en vtp vtn vcm

* cut switch gate drive
xmi1    enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum logic, L for sleep leakage
xmi2    enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum logic, L for sleep leakage

* cut switch
xmc1    top   enb   ref   vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; Ron under 400 Ohm at ss_cold, Vsg only 1.2 V

* 64 equal units, taps counted from vss
xr64  top   t63   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; 2.85 x 22 um: the 1/64 step within 0.1 dB at 3 sigma, heads included
xr63  t63   t62   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr62  t62   t61   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr61  t61   t60   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr60  t60   t59   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr59  t59   t58   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr58  t58   t57   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr57  t57   t56   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr56  t56   t55   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr55  t55   t54   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr54  t54   t53   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr53  t53   t52   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr52  t52   t51   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr51  t51   t50   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr50  t50   vtp   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr49  vtp   vcm   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; tap 49
xr48  vcm   t47   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; tap 48
xr47  t47   t46   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr46  t46   t45   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr45  t45   t44   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr44  t44   t43   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr43  t43   t42   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr42  t42   t41   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr41  t41   t40   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr40  t40   t39   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr39  t39   t38   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr38  t38   t37   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr37  t37   t36   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr36  t36   t35   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr35  t35   t34   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr34  t34   t33   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr33  t33   t32   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr32  t32   t31   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr31  t31   t30   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr30  t30   t29   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr29  t29   t28   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr28  t28   t27   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr27  t27   t26   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr26  t26   t25   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr25  t25   t24   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr24  t24   t23   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr23  t23   t22   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr22  t22   t21   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr21  t21   t20   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr20  t20   t19   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr19  t19   t18   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr18  t18   t17   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr17  t17   t16   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr16  t16   t15   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr15  t15   t14   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr14  t14   t13   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr13  t13   t12   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr12  t12   t11   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr11  t11   t10   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr10  t10   t9    vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr9   t9    t8    vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr8   t8    t7    vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr7   t7    t6    vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr6   t6    t5    vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr5   t5    t4    vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr4   t4    t3    vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr3   t3    t2    vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr2   t2    t1    vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit
xr1   t1    vss   vss  sky130_fd_pr__res_high_po_2p85 l=22                                               ; unit

* test tap decoupling
* CH1's test pair draws its boot charge and its plates' charge from vtp and vtn at
* each chop edge, through about 30 kOhm of ladder; without these caps the taps
* rang unequally (vtn is also vcm) and the test input read 0.49 dB low at ff_hot.
xcdp  vtp   vss  sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7                                                ; 2 pF, about 60 ns with the tap's resistance
xcdn  vtn   vss  sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7                                                ; 2 pF, the same on the other tap

* vtn is the tap 48 node
rw1    vcm   vtn   0.5                                                                                   ; wire estimate

.ends reapia_ladder
