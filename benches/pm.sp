REAPIA differential loop phase margin at gain 1
* ---------------------------------------------------------------------------
* pm.sp  differential loop margin at gain 1, chop phase held
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10
ven   en   0 {vdd}

* capnet switch gates held in phase a: CH1 pin pair straight, CH2 straight,
* test pair and vg reset off
vpa   pina  0 {vdd}
vpan  pinan 0 0
vpb   pinb  0 0
vpbn  pinbn 0 {vdd}
vtst  tsta  0 0
vtstn tstan 0 {vdd}
vfa   fba   0 {vdd}
vfan  fban  0 0
vfb   fbb   0 0
vfbn  fbbn  0 {vdd}
vvgr  vgr   0 0
vvgrn vgrn  0 {vdd}
vph1  phi1  0 {vdd}
vph2  phi2  0 0

* code 0: units 1 to 5 returned to vg
vs1   s1  0 0
vs1n  s1n 0 {vdd}
vs2   s2  0 0
vs2n  s2n 0 {vdd}
vs3   s3  0 0
vs3n  s3n 0 {vdd}
vs4   s4  0 0
vs4n  s4n 0 {vdd}
vs5   s5  0 0
vs5n  s5n 0 {vdd}

* sense input at 0.9 V through 1 kOhm
vinp  inps 0 0.9
vinn  inns 0 0.9
rinp  inps inp 1k
rinn  inns inn 1k

* bias, ladder, core
xbias vdd 0 en ibo ibc bgood reapia_bias
xlad  vdd 0 ref en vtp vtn vcm reapia_ladder
xcore vdd 0 gpc gnc outp outn vcm phi1 phi2 ibo ibc en reapia_core

* A bootstrapped switch held on, as its cell holds it while enabled: the cell's
* main nfet with its gate a boot charge of 0.8 vdd above terminal a. A held cell
* has no defined dc state (its boot capacitor floats), so small-signal benches
* use this stand-in for the switches that are on; switches that are off are the
* cells themselves, whose off state is set by their gates.
.subckt bench_bs_on a b vdd vss w=1
xm  a  g  b  vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29 * w} as={0.29 * w} pd={2 * w + 0.58} ps={2 * w + 0.58}
eg  g  a  vdd vss 0.8
.ends

* capnet's analog path: CH1, arrays, Cfb, CH2, vg reset, compensation
xch1  inp  xp   vdd 0 bench_bs_on w=8
xch2  inn  xn   vdd 0 bench_bs_on w=8
xch3  inp  xn   pinb pinbn vdd 0 reapia_capnet_bsin
xch4  inn  xp   pinb pinbn vdd 0 reapia_capnet_bsin
xch5  vtp  xp   tsta tstan vdd 0 reapia_capnet_bsin
xch6  vtn  xn   tsta tstan vdd 0 reapia_capnet_bsin
xap   xp  gpn  s1 s1n s2 s2n s3 s3n s4 s4n s5 s5n vdd 0 reapia_capnet_array
xan   xn  gnn  s1 s1n s2 s2n s3 s3n s4 s4n s5 s5n vdd 0 reapia_capnet_array
xfp   gpn fp   reapia_capnet_cu
xfn   gnn fn   reapia_capnet_cu
xcf1  outn fp  fba fban vdd 0 reapia_capnet_tgfb
xcf2  outp fp  fbb fbbn vdd 0 reapia_capnet_tgfb
xcf3  outp fn  fba fban vdd 0 reapia_capnet_tgfb
xcf4  outn fn  fbb fbbn vdd 0 reapia_capnet_tgfb
xrp   vcm gpn  vgr vgrn vdd 0 reapia_capnet_tgs
xrn   vcm gnn  vgr vgrn vdd 0 reapia_capnet_tgs
xop   outp 0 reapia_capnet_cbank
xon   outn 0 reapia_capnet_cbank

* differential injection at the OTA inputs: series sources, loaded side first,
* and shunt currents
.param vac = 1
.param iac = 0
vip   gpc gpn dc 0 ac {0.5 * vac}
vin   gnc gnn dc 0 ac {-0.5 * vac}
iip   0 gpc dc 0 ac {0.5 * iac}
iin   0 gnc dc 0 ac {-0.5 * iac}

* bench-only dc path for the floating inputs, 1 GOhm: low enough that junction
* leakage at 85 C moves vg by under a millivolt, high enough to add no noise
rdcp  gpc vcm 1g
rdcn  gnc vcm 1g

* sampling load (the drawn core's extracted capacitance replaces the wire
* estimates these nets carried)
clp   outp 0 2p
cln   outn 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
let vx1_re = real(v(gpc) - v(gnc))
let vx1_im = imag(v(gpc) - v(gnc))
let ix1_re = real(i(vip) - i(vin))
let ix1_im = imag(i(vip) - i(vin))
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 100 1g
let vx2_re = real(v(gpc) - v(gnc))
let vx2_im = imag(v(gpc) - v(gnc))
let ix2_re = real(i(vip) - i(vin))
let ix2_im = imag(i(vip) - i(vin))
let vx1_re = ac1.vx1_re
let vx1_im = ac1.vx1_im
let ix1_re = ac1.ix1_re
let ix1_im = ac1.ix1_im
wrdata pm_loop.txt vx1_re vx1_im ix1_re ix1_im vx2_re vx2_im ix2_re ix2_im
.endc
.end
