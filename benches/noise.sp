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

* sense input at 0.9 V through 1 kOhm a side
vsig  inps 0 dc 0.9 ac 1
vinn  inns 0 0.9
rinp  inps inp 1k
rinn  inns inn 1k

* bias, ladder, core
xbias vdd 0 en ibo ibc bgood reapia_bias
xlad  vdd 0 ref en vtp vtn vcm reapia_ladder
xcore vdd 0 vgp vgn outp outn vcm phi1 phi2 ibo ibc en reapia_core

* A bootstrapped switch held on, as its cell holds it while enabled: the cell's
* main nfet with its gate a boot charge of 0.8 vdd above terminal a. A held cell
* has no defined dc state (its boot capacitor floats), so small-signal benches
* use this stand-in for the switches that are on; switches that are off are the
* cells themselves, whose off state is set by their gates.
.subckt bench_bs_on a b vdd vss w=1
xm  a  g  b  vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29 * w} as={0.29 * w} pd={2 * w + 0.58} ps={2 * w + 0.58}
eg  g  a  vdd vss 0.8
.ends

* code 5: the input array with every unit selected, as capnet's array holds it,
* with the held-on stand-in for each select switch; unselected-plate returns off
.subckt bench_array5 x vg vdd vss
xu0   vg x   reapia_capnet_cu
xs1   x  p1  vdd vss bench_bs_on w=4
xd1   p1 vg  vss vdd vdd vss reapia_capnet_tgd
xu1_1  vg p1  reapia_capnet_cu
xs2   x  p2  vdd vss bench_bs_on w=4
xd2   p2 vg  vss vdd vdd vss reapia_capnet_tgd
xu2_1  vg p2  reapia_capnet_cu
xu2_2  vg p2  reapia_capnet_cu
xs3   x  p3  vdd vss bench_bs_on w=4
xd3   p3 vg  vss vdd vdd vss reapia_capnet_tgd
xu3_1  vg p3  reapia_capnet_cu
xu3_2  vg p3  reapia_capnet_cu
xu3_3  vg p3  reapia_capnet_cu
xu3_4  vg p3  reapia_capnet_cu
xs4   x  p4  vdd vss bench_bs_on w=4
xd4   p4 vg  vss vdd vdd vss reapia_capnet_tgd
xu4_1  vg p4  reapia_capnet_cu
xu4_2  vg p4  reapia_capnet_cu
xu4_3  vg p4  reapia_capnet_cu
xu4_4  vg p4  reapia_capnet_cu
xu4_5  vg p4  reapia_capnet_cu
xu4_6  vg p4  reapia_capnet_cu
xu4_7  vg p4  reapia_capnet_cu
xu4_8  vg p4  reapia_capnet_cu
xs5   x  p5  vdd vss bench_bs_on w=4
xd5   p5 vg  vss vdd vdd vss reapia_capnet_tgd
xu5_1  vg p5  reapia_capnet_cu
xu5_2  vg p5  reapia_capnet_cu
xu5_3  vg p5  reapia_capnet_cu
xu5_4  vg p5  reapia_capnet_cu
xu5_5  vg p5  reapia_capnet_cu
xu5_6  vg p5  reapia_capnet_cu
xu5_7  vg p5  reapia_capnet_cu
xu5_8  vg p5  reapia_capnet_cu
xu5_9  vg p5  reapia_capnet_cu
xu5_10 vg p5  reapia_capnet_cu
xu5_11 vg p5  reapia_capnet_cu
xu5_12 vg p5  reapia_capnet_cu
xu5_13 vg p5  reapia_capnet_cu
xu5_14 vg p5  reapia_capnet_cu
xu5_15 vg p5  reapia_capnet_cu
xu5_16 vg p5  reapia_capnet_cu
.ends

* capnet's analog path: CH1, arrays, Cfb, CH2, vg reset, compensation
xch1  inp  xp   vdd 0 bench_bs_on w=8
xch2  inn  xn   vdd 0 bench_bs_on w=8
xch3  inp  xn   pinb pinbn vdd 0 reapia_capnet_bsin
xch4  inn  xp   pinb pinbn vdd 0 reapia_capnet_bsin
xch5  vtp  xp   tsta tstan vdd 0 reapia_capnet_bsin
xch6  vtn  xn   tsta tstan vdd 0 reapia_capnet_bsin
xap   xp  vgp  vdd 0 bench_array5
xan   xn  vgn  vdd 0 bench_array5
xfp   vgp fp   reapia_capnet_cu
xfn   vgn fn   reapia_capnet_cu
xcf1  outn fp  fba fban vdd 0 reapia_capnet_tgfb
xcf2  outp fp  fbb fbbn vdd 0 reapia_capnet_tgfb
xcf3  outp fn  fba fban vdd 0 reapia_capnet_tgfb
xcf4  outn fn  fbb fbbn vdd 0 reapia_capnet_tgfb
xrp   vcm vgp  vgr vgrn vdd 0 reapia_capnet_tgs
xrn   vcm vgn  vgr vgrn vdd 0 reapia_capnet_tgs
xop   outp 0 reapia_capnet_cbank
xon   outn 0 reapia_capnet_cbank

* bench-only dc path for the floating inputs, 1 GOhm: low enough that junction
* leakage at 85 C moves vg by under a millivolt, high enough to add no noise
rdcp  vgp vcm 1g
rdcn  vgn vcm 1g

* sampling load (the drawn core's extracted capacitance replaces the wire
* estimates these nets carried)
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
