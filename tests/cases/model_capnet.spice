* model_capnet.spice  a small capnet for the model's netlist reader (test case)
* one side: CH1 plate x with one fixed unit, two select groups (1 and 2 units),
* the feedback unit on CH2's plate fp, two compensation caps on the output
.subckt reapia_capnet_cu top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF
.ends
.subckt reapia_capnet_bsin a b on onb vdd vss
xm a g b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
.subckt reapia_capnet_bssel a b on onb vdd vss
xm a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
.subckt reapia_capnet_tgd a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
.subckt reapia_capnet_tgfb a b on onb vdd vss
xn  a  on  b   vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
xp  a  onb b   nw  sky130_fd_pr__pfet_01v8 w=24 l=0.15
xwa nw onb a   nw  sky130_fd_pr__pfet_01v8 w=1 l=0.5
xwv nw on  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
.subckt reapia_capnet_array x vg s1 s1n s2 s2n vdd vss
xu0  vg x  reapia_capnet_cu
xs1  x  p1 s1 s1n vdd vss reapia_capnet_bssel
xd1  p1 vg s1n s1 vdd vss reapia_capnet_tgd
xu1  vg p1 reapia_capnet_cu
xs2  x  p2 s2 s2n vdd vss reapia_capnet_bssel
xd2  p2 vg s2n s2 vdd vss reapia_capnet_tgd
xu2a vg p2 reapia_capnet_cu
xu2b vg p2
+ reapia_capnet_cu
.ends
.subckt reapia_capnet vdd vss inp vgp outp outn pa pan fa fan u1 u1n u2 u2n
xch1 inp xp pa pan vdd vss reapia_capnet_bsin
xap  xp vgp u1 u1n u2 u2n vdd vss reapia_capnet_array
xfp  vgp fp reapia_capnet_cu
xcf1 outn fp fa fan vdd vss reapia_capnet_tgfb
xcf2 outp fp fan fa vdd vss reapia_capnet_tgfb
xop1 outp vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
xop2 outp vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
.ends
