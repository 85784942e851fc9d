REAPIA model: the chopped core at full scale, the vg step at its inputs
* ---------------------------------------------------------------------------
* model_core.sp  two cores, +full scale and its mirror image at -full scale
* ---------------------------------------------------------------------------
* A template of python3 -m model.bench, which fills the fields between at
* signs. Both cores start from their operating point, biased by the block
* deck's currents, each output held through 100 Ohm at full scale about the
* common mode that the cmfb gives the amplifier's outputs (the block deck's). phi1 and phi2 replay
* the capnet's own over one period (model_capnet.sp, its two edges). The
* first core's inputs take the capnet's floating vg nodes' difference (less its
* period average, the reset's charge, which chopping moves into the ripple); the
* second's stay at vcm. The difference of their output currents over the period is the
* charge that the edges' vg steps make the core deliver, CH3's timing and the
* core's large-signal response included.
.include @HEADER@
.include @NETLIST@

.param vfs = 0.6

vdd   vdd  0 {vdd}
ven   en   0 {vdd}
vvcm  vcm  0 @VCM@
vph1  phi1 0 pwl(@PHI1@)
vph2  phi2 0 pwl(@PHI2@)
vstep vd   0 pwl(@STEP@)

* core 1, with the vg step
xc1   vdd 0 ap an aop aon vcm phi1 phi2 ibo1 ibc1 en reapia_core
iibo1 ibo1 0 @IBO@
iibc1 ibc1 0 @IBC@
eap   ap vcm vd 0 0.5
ean   an vcm vd 0 -0.5
vkp1  aps 0 {@VOC@ + vfs / 2}
vkn1  ans 0 {@VOC@ - vfs / 2}
rkp1  aps aop 100
rkn1  ans aon 100

* core 2, the mirror image: outputs at -full scale, inputs the step reversed
xc2   vdd 0 bp bn bop bon vcm phi1 phi2 ibo2 ibc2 en reapia_core
iibo2 ibo2 0 @IBO@
iibc2 ibc2 0 @IBC@
ebp   bp vcm vd 0 -0.5
ebn   bn vcm vd 0 0.5
vkp2  bps 0 {@VOC@ - vfs / 2}
vkn2  bns 0 {@VOC@ + vfs / 2}
rkp2  bps bop 100
rkn2  bns bon 100

.options klu reltol=1e-4 trtol=20
.tran 0.2n @TEND@ 0 20n

.control
set wr_singlescale
set wr_vecnames
save i(vkp1) i(vkn1) i(vkp2) i(vkn2) phi1 vd xc1.q
run
let id1 = i(vkp1) - i(vkn1)
let id2 = i(vkp2) - i(vkn2)
wrdata core.txt id1 id2 v(phi1) v(vd) v(xc1.q)
.endc
.end
