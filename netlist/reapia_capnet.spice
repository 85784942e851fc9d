* ---------------------------------------------------------------------------
* reapia_capnet.spice  choppers, capacitor array, reset and their logic
* ---------------------------------------------------------------------------

* logic inverter
.subckt reapia_capnet_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device, low leakage
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device, 1 MHz needs no more
.ends

* logic nand2
.subckt reapia_capnet_nand2 a b y vdd vss
xn1 y  a n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp1 y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp2 y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
.ends

* logic nand3
.subckt reapia_capnet_nand3 a b c y vdd vss
xn1 y  a n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn2 n1 b n2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp1 y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp2 y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp3 y  c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
.ends

* logic nor2
.subckt reapia_capnet_nor2 a b y vdd vss
xn1 y  a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn2 y  b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp2 y  b p1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
.ends

* logic nor3
.subckt reapia_capnet_nor3 a b c y vdd vss
xn1 y  a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn2 y  b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn3 y  c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp2 p2 b p1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp3 y  c p2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
.ends

* logic aoi21  y = not(a1 a2 + b)
.subckt reapia_capnet_aoi21 a1 a2 b y vdd vss
xn1 y  a1 n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn3 y  b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp2 p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp3 y  b  p1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
.ends

* logic oai21  y = not((a1 + a2) b)
.subckt reapia_capnet_oai21 a1 a2 b y vdd vss
xn1 y  a1 n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn2 y  a2 n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn3 n1 b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp2 y  a2 p1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp3 y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
.ends

* logic aoi22  y = not(a1 a2 + b1 b2)
.subckt reapia_capnet_aoi22 a1 a2 b1 b2 y vdd vss
xn1 y  a1 n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn3 y  b1 n2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xn4 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp2 p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp3 y  b1 p1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp4 y  b2 p1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
.ends

* logic transmission gate, rail-level signals only
.subckt reapia_capnet_ltg a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
.ends

* rising-edge flip-flop, asynchronous clear r
* clear sets the master to 0 too, so release with ck high keeps q at 0
.subckt reapia_capnet_dffr d ck r q qn vdd vss
xi1 ck  ckb  vdd vss reapia_capnet_inv
xi2 ckb ckd  vdd vss reapia_capnet_inv
xi0 r   rn   vdd vss reapia_capnet_inv
xt1 d   m1   ckb ckd vdd vss reapia_capnet_ltg
xg1 m1  rn   m2  vdd vss reapia_capnet_nand2
xi3 m2  mf   vdd vss reapia_capnet_inv
xt2 mf  m1   ckd ckb vdd vss reapia_capnet_ltg
xt3 m2  s1   ckd ckb vdd vss reapia_capnet_ltg
xg2 s1  r    q   vdd vss reapia_capnet_nor2
xi4 q   sf   vdd vss reapia_capnet_inv
xt4 sf  s1   ckb ckd vdd vss reapia_capnet_ltg
xi5 q   qn   vdd vss reapia_capnet_inv
.ends

* delay inverter for the phase gap
.subckt reapia_capnet_dinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, two of these set the 10 ns gap
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shorter than n for equal edges
.ends

* switch driver, true and complement out
.subckt reapia_capnet_drv a y yb vdd vss
xn1 yb a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives only the second stage
xp1 yb a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; l 0.25, pfet at 0.15 leaks 50 nA/um at ff_hot
xn2 y  yb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; 1 ns edge into two CH2 gates or the core's phase latch
xp2 y  yb vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; l 0.25 for sleep leakage
.ends

* boot-cell driver: on leads onb by one stage at both edges
* At turn-on xnk (on) must empty h into the boot cap's bottom plate while xnb
* (onb) still holds that plate at 0, and only then may xnd (onb) let g go: with
* onb first, h's charge lifted both floating plates by 0.43 V with g still at 0,
* 2.45 V from top to g at ff_hot (design failures). At turn-off the gate is still
* pulled down one stage after on falls, well inside the 10 ns phase gap.
.subckt reapia_capnet_drvb a on onb vdd vss
xn1 ab  a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives only the second stage
xp1 ab  a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; l 0.25 for sleep leakage
xn2 on  ab  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; 1 ns edge into two boot cells and the third stage
xp2 on  ab  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; l 0.25 for sleep leakage
xn3 onb on  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as weak as the first stage: a faster onb pulled n1 down before g and put 2.17 V on xnc
xp3 onb on  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; l 0.25 for sleep leakage
.ends

* bootstrapped switches
* Each holds its gate at terminal a plus the charge of a boot cap (0.8 vdd),
* so its on resistance hardly moves from 0 V to vdd on a and does not collapse at
* 1.62 V and -40 C. All nfets have their body at vss. The pfets share a well nw
* that two small pfets hold at the higher of vdd and the boot node top: top sits
* below vdd while on with a near 0 V, because the gate node takes a share of the
* boot charge, and above it otherwise. So no junction is forward biased for a
* between 0 V and vdd, except for a few tenths of a volt for a fraction of a
* nanosecond at an edge. Terminal a
* must be the driven side: the boot cap's bottom plate takes its charge from a
* at each turn-on.
* Devices on g, top and h are 0.5 um long so that the boot charge leaks by
* 0.2 mV/us at ff_hot (the unit selects hold it through a whole slot) and the
* cells add little to the sleep current.

* CH1 pin and test switch, a on the pin or the ladder tap, driven by drvb
* Turn-on: xnk empties h into bot while the strong xnb still holds bot at 0, and
* while g then takes its share of the boot charge, the strong xpc feeds top from
* vdd, so neither plate leaves its rail by more than a few tens of mV before xna
* lifts bot onto a (top at most 2.01 V, bot at least -0.02 V at ff_hot, where the
* weak xpc and xnb let top reach 2.37 V and bot -0.31 V).
.subckt reapia_capnet_bsin a b on onb vdd vss
xm   a   g    b    vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58 ; 160 Ohm at 0.9 V, ss_cold, small against the 1 kOhm source
xcb  top bot  sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3                                            ; 150 fF, 0.8 vdd left after sharing with the gate node
xpc  top g    vdd  nw  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  ; holds top at vdd while g takes its share at turn-on; leaks only over a 0.5 us on time
xpg  g   h    top  nw  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; top to gate, sets most of the 5.7 ns turn-on at ss_cold
xph  h   g    top  nw  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds xpg off while g is low, weaker than xnk
xna  bot g    a    vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; lifts the boot cap onto a
xnk  h   on   bot  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; starts xpg at turn-on, overrides xph
xnh  h   g    bot  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; keeps xpg on when a is near vdd
xnc  g   vdd  n1   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; cascode, the gate rises to vdd above a
xnd  n1  onb  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; turn-off, beats xpg
xnb  bot onb  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; holds bot at 0 against h's charge at turn-on, and pulls it down with g at turn-off
xpw1 nw  g    vdd  nw  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; well to vdd while off, weaker than xpw2; at 1 um it left nw 2.05 V above g for 1.7 ns after turn-off
xpw2 nw  vdd  top  nw  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; well to top while top is above vdd, holds it as g falls
.ends

* unit select switch, a on the plate node x, static while selected
.subckt reapia_capnet_bssel a b on onb vdd vss
xm   a   g    b    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; 310 Ohm at 0.9 V, ss_cold, 0.12 ns with the largest unit group
xcb  top bot  sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8                                            ; 100 fF, 0.8 vdd left after sharing with the gate node
xpc  top g    vdd  nw  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; recharges top while unselected, low leakage while selected
xpg  g   h    top  nw  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; top to gate, static
xph  h   g    top  nw  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds xpg off while g is low, weaker than xnk
xna  bot g    a    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; lets the cap follow x at each chop edge
xnk  h   on   bot  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; starts xpg at turn-on, overrides xph
xnh  h   g    bot  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; keeps xpg on when a is near vdd
xnc  g   vdd  n1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; cascode, the gate rises to vdd above a
xnd  n1  onb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; turn-off is not timed, least leakage
xnb  bot onb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; weak, so the gate falls before the cap leaves a
xpw1 nw  g    vdd  nw  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; well to vdd while off, weaker than xpw2
xpw2 nw  vdd  top  nw  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; well to top while top is above vdd, holds it as g falls
.ends

* CH2 switch, a on the output, a standard-Vt transmission gate whose pfet well
* follows the output while on
* The outputs swing 0.55 to 1.25 V. A bootstrap would have to start with its
* input above vdd - Vt: a bootstrapped CH2 failed to turn on at 1.2 V out at ss
* and -40 C (design failures). At ss_cold and 1.62 V the two standard devices
* sit near threshold at mid-swing; with the well on the output (xwa) the pfet
* has no body effect. The size is a balance of two gain errors at ss_cold (the
* slot bench, gain 32): each chop edge recharges the plate's own capacitance
* from the outputs, a switched-capacitor load on the OTA output that lowers the
* gain, while a slow plate still moving when CH3 changes its pair raises it.
* Slot at ss_cold: 16/24 um -0.230 dB (plate 60 fF beside Cfb), 8/12 -0.159,
* 4/6 -0.084 (63.8 kOhm and 2.76 ns worst, at 0.85 V), 2/3 +0.152 dB (121 kOhm,
* 4.46 ns, near CH3's 5 ns lag). While off, xwv holds the well at vdd, above both
* terminals, so no junction is forward biased whatever the other output does.
.subckt reapia_capnet_tgfb a b on onb vdd vss
xn  a  on  b   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; lower half of the swing; 4 um against 16 um recharges a quarter of the plate capacitance each edge
xp  a  onb b   nw  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; upper half and mid-swing, body at the output while on; least length, off leakage at ff_hot is under 1 pA
xwa nw onb a   nw  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  ; well to the output while on, carries only the well's charge
xwv nw on  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; well to vdd while off, in a well of its own at vdd (its source at vdd in nw forward-biased that well by 0.75 V while on); 2 um returns nw within 0.4 ns when the off gate's plate jumps and lifts nw
.ends

* vg reset switch
* Both bodies sit on the rails, so vg may move anywhere between them without a
* forward-biased junction. Only the 16 us reset needs it on, which allows
* megaohms at ss_cold.
.subckt reapia_capnet_tgs a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; least charge onto vg
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; well at vdd, least charge onto vg
.ends

* unit cap plate return to vg
.subckt reapia_capnet_tgd a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only holds an unselected unit at zero charge
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; well at vdd, plate may sit at xp
.ends

* unit cap, 25 fF
.subckt reapia_capnet_cu top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF at tt, small Ctot for the chopped loop error
.ends

* compensation cap, 1.4 pF
.subckt reapia_capnet_cc top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 ; sixteen per output make 22.4 pF
.ends

* one side: unit 0 fixed, units 1 to 5 selectable, 32 Cu in all
.subckt reapia_capnet_array x vg s1 s1n s2 s2n s3 s3n s4 s4n s5 s5n vdd vss
xu0   vg x   reapia_capnet_cu
xs1   x  p1  s1  s1n vdd vss reapia_capnet_bssel
xd1   p1 vg  s1n s1  vdd vss reapia_capnet_tgd
xu1   vg p1  reapia_capnet_cu
xs2   x  p2  s2  s2n vdd vss reapia_capnet_bssel
xd2   p2 vg  s2n s2  vdd vss reapia_capnet_tgd
xu2a  vg p2  reapia_capnet_cu
xu2b  vg p2  reapia_capnet_cu
xs3   x  p3  s3  s3n vdd vss reapia_capnet_bssel
xd3   p3 vg  s3n s3  vdd vss reapia_capnet_tgd
xu3a  vg p3  reapia_capnet_cu
xu3b  vg p3  reapia_capnet_cu
xu3c  vg p3  reapia_capnet_cu
xu3d  vg p3  reapia_capnet_cu
xs4   x  p4  s4  s4n vdd vss reapia_capnet_bssel
xd4   p4 vg  s4n s4  vdd vss reapia_capnet_tgd
xu4a  vg p4  reapia_capnet_cu
xu4b  vg p4  reapia_capnet_cu
xu4c  vg p4  reapia_capnet_cu
xu4d  vg p4  reapia_capnet_cu
xu4e  vg p4  reapia_capnet_cu
xu4f  vg p4  reapia_capnet_cu
xu4g  vg p4  reapia_capnet_cu
xu4h  vg p4  reapia_capnet_cu
xs5   x  p5  s5  s5n vdd vss reapia_capnet_bssel
xd5   p5 vg  s5n s5  vdd vss reapia_capnet_tgd
xu5a  vg p5  reapia_capnet_cu
xu5b  vg p5  reapia_capnet_cu
xu5c  vg p5  reapia_capnet_cu
xu5d  vg p5  reapia_capnet_cu
xu5e  vg p5  reapia_capnet_cu
xu5f  vg p5  reapia_capnet_cu
xu5g  vg p5  reapia_capnet_cu
xu5h  vg p5  reapia_capnet_cu
xu5i  vg p5  reapia_capnet_cu
xu5j  vg p5  reapia_capnet_cu
xu5k  vg p5  reapia_capnet_cu
xu5l  vg p5  reapia_capnet_cu
xu5m  vg p5  reapia_capnet_cu
xu5n  vg p5  reapia_capnet_cu
xu5o  vg p5  reapia_capnet_cu
xu5p  vg p5  reapia_capnet_cu
.ends

* compensation bank, 22.4 pF: with the 2 pF load about 24.6 pF a side. The chop
* ripple is the OTA offset's triangle, gm1 Vos (T/2) / C_L: at tt with 18.2 pF
* (gm1 612 uS) 15.1 mV per mV of OTA offset, plus 3.1 mV at 15 mV in without
* mismatch. At 14 pF a 30-sample run read 50.9 mV at mean + 3 sigma against 50
* (design failures, ripple over its row); at 18.2 pF the sign-off's draw read
* 35.7 mV and a draw of an earlier circuit 45.2 mV, so the bank grows from 13 to
* 16 units for a design target of 40 mV on any draw (ripple by 0.83), and the
* loop's time constant at gain 32 with it, 1.7 to 2.05 us at tt and 2.4 to
* 2.9 us at ss_cold, where the wake-up reads 29 us against the 30 us stretch
* (26 us with 13 units; the model puts 17 units at 30 us). With 16 units and
* the 4/6 um CH2 the sign-off's draw read 19.3 mV (mean 9.0, sigma 3.4) and a draw
* at seed 7 29.3 mV (the CI of 9a72127 and its seed-7 run), 12.5 mV per mV of OTA
* offset
.subckt reapia_capnet_cbank out vss
xc0 out vss reapia_capnet_cc
xc1 out vss reapia_capnet_cc
xc2 out vss reapia_capnet_cc
xc3 out vss reapia_capnet_cc
xc4 out vss reapia_capnet_cc
xc5 out vss reapia_capnet_cc
xc6 out vss reapia_capnet_cc
xc7 out vss reapia_capnet_cc
xc8 out vss reapia_capnet_cc
xc9 out vss reapia_capnet_cc
xc10 out vss reapia_capnet_cc
xc11 out vss reapia_capnet_cc
xc12 out vss reapia_capnet_cc
xc13 out vss reapia_capnet_cc
xc14 out vss reapia_capnet_cc
xc15 out vss reapia_capnet_cc
.ends

.subckt reapia_capnet vdd vss inp inn vtp vtn vcm clk en test lsel g0 g1 g2 vgp vgn outp outn phi1 phi2 bgood

* clock gate, first gate of the clock path, clk on the bottom device
xcg1 en    clk   ckgb  vdd vss reapia_capnet_nand2
xcg2 ckgb  ckg   vdd   vss reapia_capnet_inv

* gain decoder, s_k = (code >= k)
xd1  g0 g1 g2 s1n  vdd vss reapia_capnet_nor3
xd1b s1n  s1   vdd vss reapia_capnet_inv
xd2  g1 g2 s2n     vdd vss reapia_capnet_nor2
xd2b s2n  s2   vdd vss reapia_capnet_inv
xd3  g1 g0 g2 s3n  vdd vss reapia_capnet_aoi21
xd3b s3n  s3   vdd vss reapia_capnet_inv
xd4  g2   s4n  vdd vss reapia_capnet_inv
xd4b s4n  s4   vdd vss reapia_capnet_inv
xd5  g1 g0 g2 s5n  vdd vss reapia_capnet_oai21
xd5b s5n  s5   vdd vss reapia_capnet_inv

* test interlock, tl = test and lsel
xtl1 test lsel tln vdd vss reapia_capnet_nand2
xtl2 tln  tl   vdd vss reapia_capnet_inv

* enable and bias-good synchroniser, releases on a falling clock edge
xen1 en   bgood arst vdd vss reapia_capnet_nand2
xen2 vdd  ckgb  arst ena enan vdd vss reapia_capnet_dffr

* stored copies of the selects and tl, taken on the falling edge, cleared in sleep
xc1  s1 ckgb arst c1 c1n vdd vss reapia_capnet_dffr
xc2  s2 ckgb arst c2 c2n vdd vss reapia_capnet_dffr
xc3  s3 ckgb arst c3 c3n vdd vss reapia_capnet_dffr
xc4  s4 ckgb arst c4 c4n vdd vss reapia_capnet_dffr
xc5  s5 ckgb arst c5 c5n vdd vss reapia_capnet_dffr
xct  tl ckgb arst ct ctn vdd vss reapia_capnet_dffr

* change detector, eq low while any copy differs
xe1  s1  c1n s1n c1  e1  vdd vss reapia_capnet_aoi22
xe2  s2  c2n s2n c2  e2  vdd vss reapia_capnet_aoi22
xe3  s3  c3n s3n c3  e3  vdd vss reapia_capnet_aoi22
xe4  s4  c4n s4n c4  e4  vdd vss reapia_capnet_aoi22
xe5  s5  c5n s5n c5  e5  vdd vss reapia_capnet_aoi22
xet  tl  ctn tln ct  et  vdd vss reapia_capnet_aoi22
xe6  e1  e2  e3  ne1 vdd vss reapia_capnet_nand3
xe7  e4  e5  et  ne2 vdd vss reapia_capnet_nand3
xe8  ne1 ne2 eq  vdd vss reapia_capnet_nor2
xe9  ena eq  clr vdd vss reapia_capnet_nand2

* reset timer, 3-bit ripple chain saturating at 7: eight cycles after bias-good
* (and after each code or test change). Bias start lies before bias-good, and the
* common mode settles within the first cycles after it (CM loop crossing 0.4 to
* 0.7 MHz with 80 deg or more in the cmpm bench, a time constant near 0.3 us),
* so the plan's 16 cycles from enable end earlier on bias-good, as the plan allows
* where shown at every corner: the wake, gain and slot benches at all four.
xk0  ckgb all1 ck0 vdd vss reapia_capnet_nor2
xq0  q0n  ck0  clr q0 q0n vdd vss reapia_capnet_dffr
xq1  q1n  q0n  clr q1 q1n vdd vss reapia_capnet_dffr
xq2  q2n  q1n  clr q2 q2n vdd vss reapia_capnet_dffr
xk1  q0 q1 q2 all1n vdd vss reapia_capnet_nand3
xk2  all1n all1 vdd vss reapia_capnet_inv
xqd  all1 ckg  clr done rch vdd vss reapia_capnet_dffr

* vg reset control, released at count 7
xv1  all1 vgr  vdd vss reapia_capnet_inv
xv2  vgr  vgrn vdd vss reapia_capnet_inv

* non-overlap generator, held in phase 1 while rch
xn1  ckgb done ckh  vdd vss reapia_capnet_nand2
xn2  ckh  ckhn vdd  vss reapia_capnet_inv
xn3  ckhn pbd  pa   vdd vss reapia_capnet_nor2
xn4  ckh  pad  pb   vdd vss reapia_capnet_nor2
xn5  pa   pa1  vdd  vss reapia_capnet_dinv
xn6  pa1  pad  vdd  vss reapia_capnet_dinv
xn7  pb   pb1  vdd  vss reapia_capnet_dinv
xn8  pb1  pbd  vdd  vss reapia_capnet_dinv

* switch control, phase b also on in reset
* Every switch is held off while enan is high (sleep, bias not yet good, and
* up to the first falling clock edge after that), so each boot cap is charged
* when the reset starts. A switch held on through a long sleep would have lost
* its boot charge by then. enan, not arst: bgood rises at no set time, so the
* fourteen boot caps now start on a clock edge, like every other switch event
* (design failures: unsynchronised switch release).
xw1  pa   an   vdd vss reapia_capnet_inv
xw2  pb   rch  bn  vdd vss reapia_capnet_nor2
xw3  tl   an   enan kpa vdd vss reapia_capnet_nor3
xw4  tl   bn   enan kpb vdd vss reapia_capnet_nor3
xw5  tln  an   enan kta vdd vss reapia_capnet_nor3
xw6  tln  bn   enan ktb vdd vss reapia_capnet_nor3
xw7  an   enan kfa  vdd vss reapia_capnet_nor2
xw8  bn   enan kfb  vdd vss reapia_capnet_nor2

* unit selects, off while enan is high
xu1  s1n  enan u1  vdd vss reapia_capnet_nor2
xu1b u1   u1n  vdd vss reapia_capnet_inv
xu2  s2n  enan u2  vdd vss reapia_capnet_nor2
xu2b u2   u2n  vdd vss reapia_capnet_inv
xu3  s3n  enan u3  vdd vss reapia_capnet_nor2
xu3b u3   u3n  vdd vss reapia_capnet_inv
xu4  s4n  enan u4  vdd vss reapia_capnet_nor2
xu4b u4   u4n  vdd vss reapia_capnet_inv
xu5  s5n  enan u5  vdd vss reapia_capnet_nor2
xu5b u5   u5n  vdd vss reapia_capnet_inv

* switch drivers
xy1  kpa  pina pinan vdd vss reapia_capnet_drvb
xy2  kpb  pinb pinbn vdd vss reapia_capnet_drvb
xy3  kta  tsta tstan vdd vss reapia_capnet_drvb
xy4  ktb  tstb tstbn vdd vss reapia_capnet_drvb
xy5  kfa  fba  fban  vdd vss reapia_capnet_drv
xy6  kfb  fbb  fbbn  vdd vss reapia_capnet_drv

* chop phases to the core, rising edges one delay stage after CH1 and CH2
* The core's phase latch changes CH3's pair only at that edge, so the output
* chopper follows CH1 and CH2 by one delay stage (about 5 ns).
xz1  an   pa1  p1d   vdd vss reapia_capnet_nor2
xz2  pb   pbn  vdd   vss reapia_capnet_inv
xz3  pbn  pb1  p2d   vdd vss reapia_capnet_nor2
xy7  p1d  phi1 phi1n vdd vss reapia_capnet_drv
xy8  p2d  phi2 phi2n vdd vss reapia_capnet_drv

* CH1 pin pair, straight in phase a, crossed in phase b
xch1 inp  xp  pina pinan vdd vss reapia_capnet_bsin
xch2 inn  xn  pina pinan vdd vss reapia_capnet_bsin
xch3 inp  xn  pinb pinbn vdd vss reapia_capnet_bsin
xch4 inn  xp  pinb pinbn vdd vss reapia_capnet_bsin

* CH1 test pair, only while tl
xch5 vtp  xp  tsta tstan vdd vss reapia_capnet_bsin
xch6 vtn  xn  tsta tstan vdd vss reapia_capnet_bsin
xch7 vtp  xn  tstb tstbn vdd vss reapia_capnet_bsin
xch8 vtn  xp  tstb tstbn vdd vss reapia_capnet_bsin

* input arrays
xap  xp vgp u1 u1n u2 u2n u3 u3n u4 u4n u5 u5n vdd vss reapia_capnet_array
xan  xn vgn u1 u1n u2 u2n u3 u3n u4 u4n u5 u5n vdd vss reapia_capnet_array

* feedback caps, 1 Cu per side
xfp  vgp fp  reapia_capnet_cu
xfn  vgn fn  reapia_capnet_cu

* CH2, straight in phase a
xcf1 outn fp   fba fban vdd vss reapia_capnet_tgfb
xcf2 outp fp   fbb fbbn vdd vss reapia_capnet_tgfb
xcf3 outp fn   fba fban vdd vss reapia_capnet_tgfb
xcf4 outn fn   fbb fbbn vdd vss reapia_capnet_tgfb

* vg reset switches
xrp  vcm  vgp  vgr vgrn vdd vss reapia_capnet_tgs
xrn  vcm  vgn  vgr vgrn vdd vss reapia_capnet_tgs

* output compensation
xop  outp vss reapia_capnet_cbank
xon  outn vss reapia_capnet_cbank

.ends
