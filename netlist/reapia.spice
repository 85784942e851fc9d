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

* The core is drawn (layout/core.tcl) and its extracted capacitance stands in
* for the wire-load estimates that these nets carried before.

.ends
