* ---------------------------------------------------------------------------
* reapia.spice  top level of the chopped instrumentation amplifier
* ---------------------------------------------------------------------------
.include reapia_bias.spice
.include reapia_ladder.spice
.include reapia_capnet.spice
.include reapia_core.spice

.subckt reapia vdd vss inp inn ref clk en test lsel g0 g1 g2 outp outn

* blocks
xbias   vdd vss en ibo ibc bgood                                        reapia_bias
xladder vdd vss ref en vtp vtn vcm                                      reapia_ladder
xcapnet vdd vss inp inn vtp vtn vcm clk en test lsel g0 g1 g2 vgp vgn
+       outp outn phi1 phi2 bgood                                       reapia_capnet
xcore   vdd vss vgp vgn outp outn vcm phi1 phi2 ibo ibc en              reapia_core

* routing between blocks
cwvgp   vgp  vss 15f   ; wire estimate
cwvgn   vgn  vss 15f   ; wire estimate
cwoutp  outp vss 40f   ; wire estimate
cwoutn  outn vss 40f   ; wire estimate
cwvcm   vcm  vss 30f   ; wire estimate
cwphi1  phi1 vss 20f   ; wire estimate
cwphi2  phi2 vss 20f   ; wire estimate
cwibo   ibo  vss 20f   ; wire estimate
cwibc   ibc  vss 20f   ; wire estimate

.ends
