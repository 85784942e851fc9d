REAPIA input-referred noise at gain 32, estimate from .noise
* ---------------------------------------------------------------------------
* noise.sp  input-referred noise at the chop frequency, gain 32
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

* code 5: every unit on the input
vs1   s1  0 {vdd}
vs1n  s1n 0 0
vs2   s2  0 {vdd}
vs2n  s2n 0 0
vs3   s3  0 {vdd}
vs3n  s3n 0 0
vs4   s4  0 {vdd}
vs4n  s4n 0 0
vs5   s5  0 {vdd}
vs5n  s5n 0 0

* sense input at 0.9 V through 1 kOhm a side
vsig  inps 0 dc 0.9 ac 1
vinn  inns 0 0.9
rinp  inps inp 1k
rinn  inns inn 1k

* bias, ladder, core
xbias vdd 0 en ibo ibc bgood reapia_bias
xlad  vdd 0 ref en vtp vtn vcm reapia_ladder
xcore vdd 0 vgp vgn outp outn vcm phi1 phi2 ibo ibc en reapia_core

* capnet's analog path: CH1, arrays, Cfb, CH2, vg reset, compensation
xch1  inp  xp   pina pinan vdd 0 reapia_capnet_tgin
xch2  inn  xn   pina pinan vdd 0 reapia_capnet_tgin
xch3  inp  xn   pinb pinbn vdd 0 reapia_capnet_tgin
xch4  inn  xp   pinb pinbn vdd 0 reapia_capnet_tgin
xch5  vtp  xp   tsta tstan vdd 0 reapia_capnet_tgin
xch6  vtn  xn   tsta tstan vdd 0 reapia_capnet_tgin
xap   xp  vgp  s1 s1n s2 s2n s3 s3n s4 s4n s5 s5n vdd 0 reapia_capnet_array
xan   xn  vgn  s1 s1n s2 s2n s3 s3n s4 s4n s5 s5n vdd 0 reapia_capnet_array
xfp   vgp fp   reapia_capnet_cu
xfn   vgn fn   reapia_capnet_cu
xcf1  fp  outn fba fban vdd 0 reapia_capnet_tgfb
xcf2  fp  outp fbb fbbn vdd 0 reapia_capnet_tgfb
xcf3  fn  outp fba fban vdd 0 reapia_capnet_tgfb
xcf4  fn  outn fbb fbbn vdd 0 reapia_capnet_tgfb
xrp   vcm vgp  vgr vgrn vdd 0 reapia_capnet_tgs
xrn   vcm vgn  vgr vgrn vdd 0 reapia_capnet_tgs
xop   outp 0 reapia_capnet_cbank
xon   outn 0 reapia_capnet_cbank

* bench-only dc path for the floating inputs, 1 GOhm: low enough that junction
* leakage at 85 C moves vg by under a millivolt, high enough to add no noise
rdcp  vgp vcm 1g
rdcn  vgn vcm 1g

* routing estimates of the top level and the sampling load
cwvgp vgp  0 15f
cwvgn vgn  0 15f
cwop  outp 0 40f
cwon  outn 0 40f
clp   outp 0 2p
cln   outn 0 2p

.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vsig dec 20 10k 10meg
setplot noise1
let vn = inoise_spectrum
wrdata noise.txt vn
.endc
.end
